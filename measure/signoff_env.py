"""The environment that signoff gives a bench's post script."""
import os
import sys


def run_post(name, post):
    """Call post(run_dir, vdd) with the run folder and supply of the run that signoff has just made."""
    run_dir = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not run_dir or not vdd:
        sys.exit(f"{name} post: SIGNOFF_DIR and SIGNOFF_VDD must be set (signoff runs this after the deck)")
    post(run_dir, float(vdd))
