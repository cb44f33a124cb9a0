#!/usr/bin/env python3
# Model fault: a circuit fault planted in a copy, seen by the model bench

import argparse
import csv
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The fault must move the model's efficiency by at least this much, in points.
LEAST_MOVE = 0.5


def fail(message):
    print(f"model-fault: {message}", file=sys.stderr)
    sys.exit(1)


def model_efficiency(values):
    if not os.path.isfile(values):
        fail(f"{values} not found; run the sign-off first")
    with open(values) as source:
        for row in csv.DictReader(source):
            if row.get("row") == "model_efficiency" and row.get("where") == "tt":
                return float(row["value"])
    fail(f"{values} has no model_efficiency figure at tt")


def main():
    parser = argparse.ArgumentParser(description="plant a circuit fault in a copy and run the model bench there")
    parser.add_argument("patch")
    parser.add_argument("--signoff-dir", required=True, help="sign-off run that gives the clean figure")
    parser.add_argument("--build", help="command that remakes what the patch touches, run in the copy")
    args = parser.parse_args()
    clean = model_efficiency(os.path.join(args.signoff_dir, "spec", "values.csv"))
    name = os.path.splitext(os.path.basename(args.patch))[0]
    folder = os.path.join(ROOT, "build", "model_fault", name)

    # Copy the tracked files and the built controller and layout
    copy = os.path.join(folder, "copy")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(copy)
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for file_name in filter(None, files.decode().split("\0")):
        os.makedirs(os.path.dirname(os.path.join(copy, file_name)) or copy, exist_ok=True)
        shutil.copy2(os.path.join(ROOT, file_name), os.path.join(copy, file_name))
    for built in ["build/controller", "build/layout"]:
        if not os.path.isdir(os.path.join(ROOT, built)):
            fail(f"{built} not found; run make controller layout first")
        shutil.copytree(os.path.join(ROOT, built), os.path.join(copy, built))

    # Plant the fault and run the model bench at tt
    print(f"model-fault: planting {args.patch} in {copy}", flush=True)
    with open(os.path.join(ROOT, args.patch)) as source:
        subprocess.run(["patch", "-p1", "--batch", "--forward"], cwd=copy, stdin=source, check=True)
    if args.build:
        print(f"model-fault: {args.build}", flush=True)
        if subprocess.run(["bash", "-c", args.build], cwd=copy).returncode:
            fail(f"the build of {name} failed")
    run = os.path.join(folder, "run")
    print(f"model-fault: running the model bench at tt with {name}", flush=True)
    done = subprocess.run(["signoff", "sim", "signoff/anchor_ratio.toml", "model", "--corner", "tt", "--out", run],
                          cwd=copy)
    if done.returncode:
        fail(f"the model bench failed with {name} planted")
    faulty = model_efficiency(os.path.join(run, "spec", "values.csv"))

    move = clean - faulty
    print(f"model-fault: {name}: model efficiency {clean:.2f}% clean, {faulty:.2f}% with the fault, "
          f"{move:.2f} points lower")
    if move >= LEAST_MOVE:
        print(f"model-fault: {name}: caught")
        return 0
    print(f"model-fault: {name}: not caught, it moves the model by less than {LEAST_MOVE} points")
    return 1


if __name__ == "__main__":
    sys.exit(main())
