from pathlib import Path

from . import DesignError


def runs(folder):
    """Every simulation under a sign-off's folder, with its check, its group and its run-seconds.

    signoff writes run.sp as a run starts and run.log until it ends, so a run took the time between their
    modification times. A folder with a run.log and no run.sp, such as a fault's own folder, is no run."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DesignError(f"{folder}: no sign-off folder")
    found = []
    for deck in sorted(folder.rglob("run.sp")):
        place = deck.parent
        relative = place.relative_to(folder)
        log = place / "run.log"
        if not log.is_file():
            raise DesignError(f"{place}: run.sp without run.log, a run that did not finish")
        try:
            seconds = (log.stat().st_mtime_ns - deck.stat().st_mtime_ns) / 1e9
        except OSError as error:
            raise DesignError(f"{place}: no modification time: {error}") from error
        if seconds < 0:
            raise DesignError(f"{place}: run.log is {-seconds:.3f} s older than run.sp")
        parts = relative.parts
        found.append({"folder": relative.as_posix(), "check": parts[0] if parts else ".",
                      "group": " ".join(parts[:2]) if len(parts) > 2 else (parts[0] if parts else "."),
                      "seconds": seconds})
    if not found:
        raise DesignError(f"{folder}: no run folder holding run.sp and run.log")
    return found


def tally(found):
    """Runs, run-seconds and the longest run of each group, of each check and in total."""
    def summed(subset):
        longest = max(subset, key=lambda run: (run["seconds"], run["folder"]))
        return {"runs": len(subset), "seconds": sum(run["seconds"] for run in subset), "longest": longest}

    groups = {}
    for key in ("group", "check"):
        for name in sorted({run[key] for run in found}):
            groups.setdefault(key, {})[name] = summed([run for run in found if run[key] == name])
    return {"groups": groups["group"], "checks": groups["check"], "total": summed(found)}


def lines(kit_name, totals):
    rows = [f"Run-seconds of the sign-off of {kit_name}, from its run folders.", "",
            "| Runs of | Runs | Run-seconds | Mean (s) | Longest (s) | Longest run |", "|---" * 6 + "|"]
    named = [*totals["groups"].items(), *((f"all of {name}", entry) for name, entry in totals["checks"].items()),
             ("total", totals["total"])]
    for name, entry in named:
        rows.append(f"| {name} | {entry['runs']} | {entry['seconds']:.1f} | {entry['seconds'] / entry['runs']:.1f} | "
                    f"{entry['longest']['seconds']:.1f} | {entry['longest']['folder']} |")
    return rows


def report(setting):
    return lines(setting.kit.name, tally(runs(setting.root / "build" / "signoff" / setting.kit.name)))
