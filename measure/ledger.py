"""The CPU ledger by bench (architecture, "CI budget"; design review R7, L6, V1), read from a sign-off run.

    python3 -m measure.ledger build/signoff/sharloop [build/signoff/core ...]

signoff keeps one folder a run (spec/<bench>/<corner or sample>/) with the deck it wrote (run.sp) and the
simulator's log (run.log, written until the run ends). A run's time is the log's last write less the deck's
write: the wall time of one single-thread ngspice run (every deck sets num_threads=1), which is its CPU time
as long as no more runs go at once than there are cores (signoff runs at most one a core). The table gives the
runs of each bench, their minutes, and the total; a folder with no deck or no log is listed as unread, and makes
the command fail, so a ledger never counts a missing run as zero.
"""
import os
import sys


def run_minutes(run_dir):
    """Minutes from the deck's write to the log's last write, or None when either is missing."""
    deck = os.path.join(run_dir, "run.sp")
    log = os.path.join(run_dir, "run.log")
    if not (os.path.isfile(deck) and os.path.isfile(log)):
        return None
    return max(0.0, os.path.getmtime(log) - os.path.getmtime(deck)) / 60.0


def ledger(sign_dir):
    """{bench: [(run, minutes or None), ...]} of one sign-off folder."""
    spec = os.path.join(sign_dir, "spec")
    if not os.path.isdir(spec):
        raise FileNotFoundError(f"{spec}: no spec runs in this sign-off folder")
    out = {}
    for bench in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        runs = [r for r in sorted(os.listdir(bdir)) if os.path.isdir(os.path.join(bdir, r))]
        out[bench] = [(r, run_minutes(os.path.join(bdir, r))) for r in runs]
    return out


def table(name, led):
    """Markdown rows of one ledger and its total; the number of unread runs."""
    lines = [f"| {name}: bench | runs | minutes each | minutes |", "|---|---|---|---|"]
    total, unread = 0.0, 0
    for bench, runs in led.items():
        read = [m for _, m in runs if m is not None]
        unread += len(runs) - len(read)
        each = ", ".join(f"{r} {m:.1f}" if m is not None else f"{r} unread" for r, m in runs)
        s = sum(read)
        total += s
        lines.append(f"| {bench} | {len(runs)} | {each} | {s:.1f} |")
    lines.append(f"| total | | | {total:.1f} |")
    return lines, total, unread


def main(argv):
    if not argv:
        sys.exit("usage: python3 -m measure.ledger SIGNOFF_FOLDER [...]")
    grand, bad = 0.0, 0
    for d in argv:
        lines, total, unread = table(os.path.basename(os.path.normpath(d)), ledger(d))
        print("\n".join(lines))
        print()
        grand += total
        bad += unread
    print(f"ledger: {grand:.1f} minutes of simulation in all (one thread a run)")
    if bad:
        sys.exit(f"ledger: {bad} run(s) unread (no deck or no log)")


if __name__ == "__main__":
    main(sys.argv[1:])
