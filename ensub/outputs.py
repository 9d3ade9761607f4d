from pathlib import Path


class OutputError(RuntimeError):
    pass


def inside(path, folder):
    return Path(path).resolve().is_relative_to(Path(folder).resolve())


def report_path(output, build, name, run, folder="reports"):
    """Where a report goes: the named file, else build/FOLDER/NAME. A report outside the build folder is one
    that gets committed, so it must name the run that made its figures."""
    path = Path(output) if output else Path(build) / folder / name
    if not run and not inside(path, build):
        raise OutputError(f"{path} lies outside {build}: a report written there must name its run (--run)")
    return path
