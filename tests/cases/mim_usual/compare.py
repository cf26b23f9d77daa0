import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
HERE = Path(__file__).resolve().parent
CELLS = {"mim_bank": "mim_array_w6_l6_BASEx20_B0x1_B1x2_B2x4_B3x8", "mim_pair": "mim_array_w4p2_l4p2_C1x1_C4x2"}
CORNERS = ("tt", "ss", "ff")
PRINTED = re.compile(r"^(\w+) (\w+): (.*)$")


class CompareError(RuntimeError):
    pass


def run(command, cwd):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if done.returncode:
        raise CompareError(f"{' '.join(map(str, command))} exited {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout


def build(routing):
    """Build both arrays into build/mim_ROUTING, the usual ones from a patched copy of the generator."""
    target = ROOT / "build" / f"mim_{routing}"
    with tempfile.TemporaryDirectory() as scratch:
        copy = Path(scratch) / "tree"
        shutil.copytree(ROOT / "drystac", copy / "drystac", ignore=shutil.ignore_patterns("__pycache__"))
        if routing == "usual":
            run(["git", "apply", str(HERE / "usual_routing.patch")], copy)
        run([sys.executable, "-m", "drystac", "build", *CELLS.values(), "--build", str(target)], copy)


def figures(routing, bench, corner):
    text = run(["signoff", "sim", str(HERE / f"{routing}.toml"), bench, "--corner", corner], ROOT)
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match[1] == bench and match[2] == corner:
            return {key: float(value) for key, value in (pair.split("=") for pair in match[3].split(", "))}
    raise CompareError(f"signoff sim printed no figures for {bench} at {corner}:\n{text}")


def main():
    for routing in ("ours", "usual"):
        build(routing)
    print("| Bench | Corner | Figure | Equal stubs | Usual stubs |")
    print("|---|---|---|---|---|")
    for bench in CELLS:
        for corner in CORNERS:
            ours, usual = figures("ours", bench, corner), figures("usual", bench, corner)
            if set(ours) != set(usual):
                raise CompareError(f"{bench} at {corner} printed {sorted(ours)} and {sorted(usual)}")
            for name in ours:
                print(f"| {bench} | {corner} | {name} | {ours[name]:.4g} | {usual[name]:.4g} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        sys.exit(1)
