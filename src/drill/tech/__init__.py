"""Technology data for IHP SG13G2, read from the kit by name."""
from .kit import KitError, env, kit_dir, kit_file, libs_tech, pdk_root
from .layers import layer
from .rules import grid, rule, snap

__all__ = ["KitError", "env", "grid", "kit_dir", "kit_file", "layer", "libs_tech",
           "pdk_root", "rule", "snap"]
