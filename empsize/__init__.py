from .cell import Cell, Device, Port, SizeError
from .kits import Kit, KitError

__all__ = ["Cell", "Device", "Kit", "KitError", "Port", "SizeError"]
