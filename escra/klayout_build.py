"""Run by `klayout -zz -r escra/klayout_build.py` (escra.cli starts it): builds
the cells named in $ESCRA_ARGV with the kit's SG13_dev PCells."""
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.dont_write_bytecode = True

from escra.cli import run_build_inside  # noqa: E402

sys.exit(run_build_inside(json.loads(os.environ.get("ESCRA_ARGV", "[]"))))
