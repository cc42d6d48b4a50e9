"""Pieces shared by the benches' modules: the generated decks (levels, speed60, r1), and the command line
with which signoff runs their post scripts."""
import os
import sys

# the start of every generated .control section: one thread a run, and wrdata files that waves.read_wrdata
# reads (one time column, a header of vector names)
CONTROL_START = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]


def vectors(nodes):
    """The node voltages of nodes, as save and wrdata take them."""
    return " ".join(f"v({n})" for n in nodes)


def write_lines(path, lines):
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def main(argv, name, post, write_deck=None):
    """Command line of a bench module: `deck PATH` (where the module writes a deck) or `post`."""
    if write_deck is not None and len(argv) == 2 and argv[0] == "deck":
        write_deck(argv[1])
    elif argv == ["post"]:
        run_post(name, post)
    else:
        usage = "deck PATH | post" if write_deck is not None else "post"
        sys.exit(f"usage: python3 -m measure.{name} {usage}")


def run_post(name, post):
    """Call post(run_dir, vdd) with the run folder and supply of the run that signoff has just made."""
    run_dir = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not run_dir or not vdd:
        sys.exit(f"{name} post: SIGNOFF_DIR and SIGNOFF_VDD must be set (signoff runs this after the deck)")
    post(run_dir, float(vdd))
