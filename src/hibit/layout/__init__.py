"""The op-amp's layout: a Python generator of the Magic script that draws it."""

from .generator import LayoutError, generate, layout_plan, tcl_script

__all__ = ["LayoutError", "generate", "layout_plan", "tcl_script"]
