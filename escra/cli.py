"""Command line: escra build and escra check"""

import argparse
import json
import os
import shutil
import subprocess
import sys
import tempfile

from .errors import EscraError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def _paths(args, cell):
    return {
        "desc": (args.desc or os.path.join(args.cells, "{cell}.toml")).format(cell=cell),
        "gds": (args.gds or os.path.join("build", "gds", "{cell}.gds")).format(cell=cell),
        "views": None if args.no_views else (args.views or os.path.join("build", "xschem")),
    }


def _remove(path):
    try:
        os.remove(path)
    except FileNotFoundError:
        pass


def build_cell(cell, desc_path, gds_path, views_dir, kit_path=None):
    """Build one cell inside KLayout: GDS, and its xschem schematic and symbol."""
    import klayout.db as db
    from .kit import Kit, um_str
    from . import celldesc
    from .primitives import caparray, dac, mirror, pair, switch

    tmp = gds_path + ".tmp"
    written = [gds_path, tmp]
    try:
        kit = Kit(kit_path, cell)
        desc = celldesc.load(desc_path, kit, cell)
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        top = layout.create_cell(cell)
        builders = {"pair": pair.build, "mirror": mirror.build, "dac": dac.build,
                    "caparray": caparray.build, "switch": switch.build}
        intent = builders[desc["primitive"]](layout, top, kit, desc)
        os.makedirs(os.path.dirname(gds_path) or ".", exist_ok=True)
        opts = db.SaveLayoutOptions()
        opts.format = "GDS2"
        opts.write_context_info = False
        layout.write(tmp, opts)
        if views_dir:
            from .views import xschem
            os.makedirs(views_dir, exist_ok=True)
            source = os.path.relpath(desc_path, ROOT) if os.path.isabs(desc_path) else desc_path
            devices = [{
                "name": dv["name"],
                "symbol": dv.get("symbol", f"sg13g2_pr/{dv['model']}.sym"),
                "pins": dv["pins"],
                "params": dv.get("params") or {"model": dv["model"], "w": um_str(dv["w"]), "l": um_str(dv["l"]),
                                               "ng": "1", "m": "1"},
            } for dv in intent["devices"]]
            for ext, write in ((".sch", lambda p: xschem.write_schematic(p, cell, intent["ports"], devices, source)),
                               (".sym", lambda p: xschem.write_symbol(p, cell, intent["ports"], source))):
                path = os.path.join(views_dir, cell + ext)
                written.append(path)
                write(path + ".tmp")
                os.replace(path + ".tmp", path)
        os.replace(tmp, gds_path)
        return intent
    except BaseException:
        for p in written:
            _remove(p)
            _remove(p + ".tmp")
        raise


def run_build_inside(argv):
    """Entry inside KLayout (escra/klayout_build.py)."""
    args = _parser().parse_args(argv)
    if args.command != "build":
        print(f"escra: error: {args.command} does not run inside KLayout", file=sys.stderr)
        return 2
    for cell in args.cells_:
        p = _paths(args, cell)
        try:
            build_cell(cell, p["desc"], p["gds"], p["views"], args.kit)
        except EscraError as exc:
            print(exc.line(), file=sys.stderr)
            return exc.exit_code
        print(f"escra: built {cell}: {p['gds']}")
    return 0


def _build_outside(argv, args):
    kit = args.kit or os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
    klayout = shutil.which("klayout")
    if klayout is None:
        print("escra: error: cell -: tool: klayout is not on PATH", file=sys.stderr)
        return 2
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = os.path.join(kit, "libs.tech", "klayout")
    env["ESCRA_ARGV"] = json.dumps(argv)
    script = os.path.join(ROOT, "escra", "klayout_build.py")

    # The kit's PCell library writes and deletes <module>_pre.py in the temporary
    # folder as it loads, so two KLayout runs at once can remove each other's
    # file: give each run a folder of its own.
    with tempfile.TemporaryDirectory(prefix="escra-klayout-") as scratch:
        env["TMPDIR"] = scratch
        proc = subprocess.run([klayout, "-zz", "-r", script], env=env)
    return proc.returncode


def _parser():
    ap = argparse.ArgumentParser(prog="escra")
    ap.add_argument("command", choices=["build", "check"])
    ap.add_argument("cells_", nargs="+", metavar="CELL")
    ap.add_argument("--cells", default="cells", help="folder of the descriptions")
    ap.add_argument("--desc", help="description path; {cell} is replaced")
    ap.add_argument("--gds", help="GDS path; {cell} is replaced (default build/gds/{cell}.gds)")
    ap.add_argument("--views", help="folder for the xschem views (default build/xschem)")
    ap.add_argument("--no-views", action="store_true", help="write the GDS only")
    ap.add_argument("--kit", help="kit path (default $PDK_ROOT/ihp-sg13g2)")
    return ap


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    args = _parser().parse_args(argv)
    if args.command == "build":
        return _build_outside(argv, args)
    from .checks.__main__ import main as check_main
    rest = list(args.cells_)
    if args.gds:
        rest += ["--gds", args.gds]
    if args.desc:
        rest += ["--desc", args.desc]
    return check_main(rest)
