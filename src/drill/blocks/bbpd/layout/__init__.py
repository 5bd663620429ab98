"""The phase detector laid out from the library (issue 13)."""
