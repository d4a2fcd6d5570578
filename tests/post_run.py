"""Runs a bench's post-step script as signoff does (a child python3 process in the project's root),
for the tests of benches/readback.py and benches/tripfind.py. SIGNOFF_DIR is taken out of the
environment unless env_dir gives it, so a test never reads a run folder by accident."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_post(script, args, env_dir=None):
    """Run benches/SCRIPT with ARGS; return the completed process (status, stdout, stderr)."""
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir is not None:
        env["SIGNOFF_DIR"] = env_dir
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", script), *args],
                          capture_output=True, text=True, env=env, cwd=ROOT, check=False)
