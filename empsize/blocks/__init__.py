import importlib

from ..kits import KitError

# block -> module of this package and its class
BLOCKS = {"cgmbias": ("cgmbias", "ConstantGmBias"), "fcota": ("fcota", "FoldedCascode")}


def design_class(block):
    if block not in BLOCKS:
        raise KitError(f"no generator for block '{block}'")
    module, name = BLOCKS[block]
    return getattr(importlib.import_module(f"{__name__}.{module}"), name)


def generate(block, kit):
    """The cells of a block, leaves first, from the kit's committed design point."""
    return design_class(block).from_design(kit).cells()
