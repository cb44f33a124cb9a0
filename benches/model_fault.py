#!/usr/bin/env python3
# Model fault: a circuit fault planted in a copy, seen by the model bench

import csv
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FOLDER = os.path.join(ROOT, "build", "model_fault")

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
    if len(sys.argv) != 3:
        fail("usage: model_fault.py PATCH SIGNOFF_DIR")
    patch, signoff_dir = sys.argv[1], sys.argv[2]
    clean = model_efficiency(os.path.join(signoff_dir, "spec", "values.csv"))

    # Copy the tracked files and the built controller and layout
    copy = os.path.join(FOLDER, "copy")
    shutil.rmtree(FOLDER, ignore_errors=True)
    os.makedirs(copy)
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in filter(None, files.decode().split("\0")):
        os.makedirs(os.path.dirname(os.path.join(copy, name)) or copy, exist_ok=True)
        shutil.copy2(os.path.join(ROOT, name), os.path.join(copy, name))
    for built in ["build/controller", "build/layout"]:
        if not os.path.isdir(os.path.join(ROOT, built)):
            fail(f"{built} not found; run make controller layout first")
        shutil.copytree(os.path.join(ROOT, built), os.path.join(copy, built))

    # Plant the fault and run the model bench at tt
    print(f"model-fault: planting {patch} in {copy}")
    with open(os.path.join(ROOT, patch)) as source:
        subprocess.run(["patch", "-p1", "--batch", "--forward"], cwd=copy, stdin=source, check=True)
    run = os.path.join(FOLDER, "run")
    print("model-fault: running the model bench at tt")
    done = subprocess.run(["signoff", "sim", "signoff/anchor_ratio.toml", "model", "--corner", "tt", "--out", run],
                          cwd=copy)
    if done.returncode:
        fail("the model bench failed with the fault planted")
    faulty = model_efficiency(os.path.join(run, "spec", "values.csv"))

    move = clean - faulty
    print(f"model-fault: model efficiency {clean:.2f}% clean, {faulty:.2f}% with the fault, {move:.2f} points lower")
    if move < LEAST_MOVE:
        print(f"model-fault: not caught, the fault moves the model by less than {LEAST_MOVE} points")
        return 1
    print("model-fault: caught")
    return 0


if __name__ == "__main__":
    sys.exit(main())
