#!/usr/bin/env python3
"""Offset sigma of beryl_ota with mismatch on one group of devices only.

Every MOS outside the chosen group gets mm_ok=0 in a copy of the cells, and benches/offset.sp is
run over fixed seeds with the kit's typical mismatch models.
"""

import argparse
import concurrent.futures
import os
import re
import statistics
import sys
from pathlib import Path

import size_ota

GROUPS = {
    "pair": {"xm1", "xm2"},
    "mirror": {"xm3", "xm4"},
    "all": None,
}


def isolated(text, keep):
    """The cell text with mismatch switched off on every MOS instance not in keep."""
    if keep is None:
        return text
    lines = []
    for line in text.splitlines():
        words = line.split()
        if (words and re.match(r"sg13_hv_[np]mos$", words[5] if len(words) > 5 else "")
                and size_ota.unit_base(words[0].lower()) not in keep):
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_sample(job):
    group, seed, folder = job
    folder = Path(folder)
    bench = (size_ota.BENCHES / "offset.sp").read_text()
    title, _, body = bench.partition("\n")
    head = size_ota.model_lines("tt_mismatch") + [f".option seed={seed} method=gear reltol=1e-4", ".temp 27",
                                                  ".param vdd=3.3", ".param vddc=1.2",
                                                  f".include {folder / 'beryl_bias.sp'}", f".include {folder / 'beryl_ota.sp'}"]
    path = folder / f"sample_{seed:04d}.sp"
    path.write_text("\n".join([title, *head, body]))
    return size_ota.simulate(path, ["vos_mv"], folder.parent)["vos_mv"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run_dir", help="folder for the decks and logs, under build/")
    parser.add_argument("--group", choices=sorted(GROUPS), required=True)
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    run_dir = Path(args.run_dir).resolve()
    if "build" not in run_dir.parts:
        parser.error("the run folder must lie under build/")
    folder = run_dir / args.group
    folder.mkdir(parents=True, exist_ok=True)
    size_ota.spiceinit(run_dir)
    keep = GROUPS[args.group]
    (folder / "beryl_ota.sp").write_text(isolated(size_ota.OTA_CELL.read_text(), keep))
    (folder / "beryl_bias.sp").write_text(isolated(size_ota.BIAS_CELL.read_text(), keep and set()))

    jobs = [(args.group, seed, str(folder)) for seed in range(1, args.samples + 1)]
    try:
        with concurrent.futures.ProcessPoolExecutor(max_workers=args.workers) as pool:
            values = list(pool.map(run_sample, jobs))
    except size_ota.SimulationError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    print(f"group {args.group}, {len(values)} samples, seeds 1 to {args.samples}")
    print(f"vos_mean_mv = {statistics.fmean(values):.4f}")
    print(f"vos_sigma_mv = {statistics.stdev(values):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
