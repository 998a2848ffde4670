"""Corner runs for the record tools."""

import os
import shutil
import subprocess


def run_corners(root, config, bench, corners, folder, tag, jobs=2):
    """Run signoff sim of bench at each corner, jobs at a time, and return {corner: (exit code, run folder)}.

    Each corner runs in folder/CORNER with its log in folder/CORNER.log.
    """
    pending, running, finished = list(corners), [], {}
    while pending or running:
        while pending and len(running) < max(1, jobs):
            corner = pending.pop(0)
            out = os.path.join(folder, corner)
            shutil.rmtree(out, ignore_errors=True)
            os.makedirs(folder, exist_ok=True)
            log = open(f"{out}.log", "w")
            command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", out]
            print(f"{tag}: {' '.join(command)}", flush=True)
            process = subprocess.Popen(command, cwd=root, stdout=log, stderr=subprocess.STDOUT,
                                       env={**os.environ, "OMP_NUM_THREADS": "1"})
            running.append((corner, process, log, out))
        corner, process, log, out = running.pop(0)
        code = process.wait()
        log.close()
        print(f"{tag}: {corner} ended with exit code {code}", flush=True)
        finished[corner] = (code, out)
    return {corner: finished[corner] for corner in corners}


def tree_state(root):
    """Name the commit that a generated file comes from, and say when the tree held uncommitted changes."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True).stdout.strip()
    return f"on the working tree on top of commit {commit}" if changed else f"at commit {commit}"
