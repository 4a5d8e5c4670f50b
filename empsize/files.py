import tempfile
from pathlib import Path


class OutputError(ValueError):
    pass


def writable(folder):
    """Fails unless a file can be made in folder, which need not exist yet. The test makes a file, because
    permission bits say nothing for root and nothing of a read-only file system."""
    folder = Path(folder)
    existing = folder
    while not existing.exists() and existing != existing.parent:
        existing = existing.parent
    if not existing.is_dir():
        raise OutputError(f"cannot write to {folder}: {existing} is not a folder")
    try:
        with tempfile.TemporaryFile(dir=existing):
            pass
    except OSError as error:
        raise OutputError(f"cannot write to {folder}: {error.strerror or error}") from None
    return folder
