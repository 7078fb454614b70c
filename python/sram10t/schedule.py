import heapq
from pathlib import Path


def runs(build):
    """(start, seconds, bench) of every run folder of a sign-off, in the order they started.

    A run folder is BENCH/RUN under a spec folder (faults have their own). A deck's run is timed
    from its netlist to its log, and a command's run, which writes several decks and logs, from
    its first file to its last. A folder without a log is an error, because a run that cannot be
    timed cannot be scheduled.
    """
    found = []
    for folder in Path(build).glob("signoff/**/spec/*/*/"):
        if not folder.is_dir():
            continue
        files = [path for path in folder.iterdir() if path.is_file()]
        logs = [path for path in files if path.suffix == ".log"]
        if not logs:
            raise FileNotFoundError(f"{folder} has no log")
        deck = folder / "run.sp"
        start = deck.stat().st_mtime if deck.exists() else min(path.stat().st_mtime for path in files)
        end = max(path.stat().st_mtime for path in logs)
        found.append((start, end - start, folder.parent.name))
    if not found:
        raise FileNotFoundError(f"no run folders under {build}/signoff")
    return sorted(found)


def makespan(seconds, cores):
    """Wall time of jobs handed out in order, each to the first core that is free."""
    free = [0.0] * cores
    for length in seconds:
        heapq.heappush(free, heapq.heappop(free) + length)
    return max(free)
