"""The CML driver's layout (issue 12): library blocks stacked on one axis, sign-off."""
