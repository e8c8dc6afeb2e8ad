"""Output files."""

from pathlib import Path

from rhips.errors import RhipsError


def blocker(folder):
    """The nearest existing part of a folder path that is not a folder, or None."""
    for part in (folder, *folder.parents):
        if part.exists():
            return None if part.is_dir() else part
    return None


def output_folder(path, option):
    """Refuse an output folder that cannot be made, and name the option that gave it."""
    path = Path(path)
    found = blocker(path)
    if found == path:
        raise RhipsError(f"{option} {path} is a file, not a folder")
    if found is not None:
        raise RhipsError(f"{option} {path} lies under {found}, which is a file, not a folder")
    return path


def output_file(path, option):
    """Refuse an output file that cannot be written, and name the option that gave it."""
    path = Path(path)
    if path.is_dir():
        raise RhipsError(f"{option} {path} is a folder, not a file")
    found = blocker(path.parent)
    if found is not None:
        raise RhipsError(f"{option} {path} lies under {found}, which is a file, not a folder")
    return path


def write_atomic(path, text):
    """Write a file under a temporary name and rename it only once it is complete."""
    path = Path(path)
    partial = path.with_name(path.name + ".part")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        partial.write_text(text)
        partial.replace(path)
    except OSError as error:
        if partial.is_file():
            partial.unlink()
        raise RhipsError(f"cannot write {path}: {error.strerror or error}") from None
    return path
