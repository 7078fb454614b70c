import heapq
from pathlib import Path


def runs(build):
    """(start, seconds, bench) of every simulator run under build/signoff, in the order they started.

    A run's time is from its netlist to its simulator log; a run folder without a log is an error,
    because a run that cannot be timed cannot be scheduled.
    """
    found = []
    for deck in Path(build).glob("signoff/*/**/run.sp"):
        log = deck.with_name("run.log")
        if not log.exists():
            raise FileNotFoundError(f"{deck.parent} has no run.log")
        start = deck.stat().st_mtime
        found.append((start, log.stat().st_mtime - start, deck.parent.parent.name))
    if not found:
        raise FileNotFoundError(f"no run folders under {build}/signoff")
    return sorted(found)


def makespan(seconds, cores):
    """Wall time of jobs handed out in order, each to the first core that is free."""
    free = [0.0] * cores
    for length in seconds:
        heapq.heappush(free, heapq.heappop(free) + length)
    return max(free)
