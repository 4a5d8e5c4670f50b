from .cell import Cell, Device, Instance, Port, SizeError
from .kits import Kit, KitError

__all__ = ["Cell", "ConstantGmBias", "Device", "FoldedCascode", "Instance", "Kit", "KitError", "Port", "SizeError"]
BLOCK_CLASSES = {"ConstantGmBias": "cgmbias", "FoldedCascode": "fcota"}


# The block classes are imported when first named. Importing them with the package would load empsize.trim
# before 'python3 -m empsize.trim' runs it, which runpy warns of.
def __getattr__(name):
    if name in BLOCK_CLASSES:
        from .blocks import design_class
        return design_class(BLOCK_CLASSES[name])
    raise AttributeError(f"module 'empsize' has no attribute '{name}'")
