import argparse
import sys
from collections import defaultdict
from pathlib import Path

LOGS = ("run.log", "command.log")


def run_folders(root):
    """Every simulation folder under a signoff output folder: one deck or command run each."""
    folders = sorted({log.parent for name in LOGS for log in Path(root).rglob(name)})
    return [folder for folder in folders if not any(other in folder.parents for other in folders)]


# a run's time is from its command line, written as it starts, to the last file that it wrote;
# files copied into the folder keep older times and are not counted
def seconds(folder):
    starts = [path.stat().st_mtime for name in LOGS for path in [folder / f"{name}.cmd"] if path.exists()]
    if not starts:
        raise SystemExit(f"runtime: {folder} has no command line")
    start = min(starts)
    return max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file()) - start


def label(folder, root):
    parts = folder.relative_to(root).parts
    config = parts[0]
    if "faults" in parts:
        fault = parts[parts.index("faults") + 1]
        return config, f"fault {fault}"
    if "spec" in parts and len(parts) > parts.index("spec") + 1:
        bench = parts[parts.index("spec") + 1]
        corner = parts[parts.index("spec") + 2] if len(parts) > parts.index("spec") + 2 else ""
        mismatch = "with mismatch" if "_sample_" in corner else ""
        return config, " ".join(word for word in (bench, mismatch) if word)
    return config, "/".join(parts[1:])


def table(root):
    root = Path(root)
    folders = run_folders(root)
    if not folders:
        raise SystemExit(f"runtime: no run folder under {root}")
    groups = defaultdict(list)
    for folder in folders:
        groups[label(folder, root)].append(seconds(folder))
    lines = ["| Configuration | Runs | Each (s) | Sum (s) |", "|---|---|---|---|"]
    total = 0.0
    for (config, name), values in sorted(groups.items(), key=lambda item: -sum(item[1])):
        total += sum(values)
        spread = f"{min(values):.0f}" if len(values) == 1 else f"{min(values):.0f} to {max(values):.0f}"
        lines.append(f"| {config}: {name} | {len(values)} | {spread} | {sum(values):.0f} |")
    lines.append(f"| all runs | {len(folders)} | | {total:.0f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="time of every simulation run of a signoff output folder")
    parser.add_argument("root", nargs="?", default="build/signoff")
    arguments = parser.parse_args(argv)
    print(table(arguments.root))


if __name__ == "__main__":
    sys.exit(main())
