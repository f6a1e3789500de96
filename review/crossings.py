import argparse
import csv
import datetime
import json
import re
import shutil
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "review/crossings.toml"
FIRST = ["ss_3v0_0c", "ff_3v0_105c", "ss_bcs_3v0_105c", "ff_wcs_3v6_105c"]
SKEWED = [f"{p}_bcs_{v}_{t}c" for p in ("sf", "fs") for v in ("3v0", "3v6") for t in (0, 105)]
PASSIVE = ["ss_bcs_3v0_105c", "ff_wcs_3v6_105c"]

# bench: block, crossings, extra arguments; the cheap OTA and pdls benches run at all twelve
BENCHES = {
    "dec": ("beryl_dec", FIRST + SKEWED, []),
    "sw": ("beryl_sw", FIRST + SKEWED, []),
    "ls": ("beryl_ls", FIRST + SKEWED, []),
    "loop": ("beryl_ota, beryl_bias", FIRST + SKEWED, []),
    "slew": ("beryl_ota, beryl_bias", FIRST + SKEWED, []),
    "pdls_loss": ("beryl_pdls", FIRST + SKEWED, []),
    "div": ("beryl_div", PASSIVE, ["--samples", "0"]),
}

# figures printed by benches with no row, held to the design's own bound
READ = {
    ("slew", "sr_up_vus"): ("slew rate rising", 2.0, "V/us"),
    ("slew", "sr_dn_vus"): ("slew rate falling", 2.0, "V/us"),
    ("loop", "gain_lo_db"): ("loop gain at 0.15 V", 60.0, "dB"),
}
NOTE = {("div", "resid_mv"): ("tap residual, no mismatch", "mV")}
TIMEOUT_S = 1800


def runs():
    for bench, (block, corners, extra) in BENCHES.items():
        for corner in corners:
            yield bench, corner, extra


def command(bench, corner, extra, root):
    return (["signoff", "sim", CONFIG, bench, "--corner", corner,
             "--out", f"{root}/{bench}_{corner}", "-j", "1"] + extra)


def run_one(bench, corner, extra, root):
    cmd = command(bench, corner, extra, root)
    t0 = time.time()
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=TIMEOUT_S)
        text, rc = p.stdout + p.stderr, p.returncode
    except subprocess.TimeoutExpired as e:
        text, rc = (e.stdout or b"").decode() + f"\ntimed out after {TIMEOUT_S} s\n", -1
    Path(f"{root}/{bench}_{corner}.log").write_text(text)
    print(f"{bench} {corner}: exit {rc}, {time.time() - t0:.0f} s", flush=True)
    return {"bench": bench, "corner": corner, "cmd": " ".join(cmd), "rc": rc}


def run_all(root, jobs):
    shutil.rmtree(root, ignore_errors=True)
    Path(root).mkdir(parents=True)
    start = time.time()
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    with ThreadPoolExecutor(jobs) as pool:
        done = list(pool.map(lambda r: run_one(*r, root), runs()))
    info = {"date": stamp, "wall_s": round(time.time() - start), "runs": done}
    Path(f"{root}/runs.json").write_text(json.dumps(info, indent=1))


# signoff's printed lines
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIG = re.compile(rf"([A-Za-z_]\w*)=({NUM})(?:\.\.({NUM}))?")
ROW = re.compile(r"^row (\S+), (.*)$")
NETLIST = re.compile(r"^Not a sign-off\. ([^;]*);")


def bench_points(text, bench, corner):
    out = []
    for line in text.splitlines():
        if line.startswith(f"{bench} {corner}"):
            body = line.partition(": ")[2]
            out.append({k: [float(a)] + ([float(b)] if b else []) for k, a, b in FIG.findall(body)})
    return out


def fmt(x):
    if x == 0:
        return "0"
    if abs(x) >= 100:
        return f"{x:.0f}"
    return f"{x:.3g}"


def limit_text(r):
    if r.get("min") is not None:
        return f"at least {fmt(r['min'])}"
    return f"at most {fmt(r['max'])}"


def load_rows(config=CONFIG):
    conf = tomllib.loads(Path(config).read_text())
    rows = {}
    inc = conf.get("include", [])
    for f in [inc] if isinstance(inc, str) else inc:
        rows.update(load_rows(f))
    rows.update({r["name"]: r for r in conf.get("spec", [])})
    return rows


def table(root):
    info = json.loads(Path(f"{root}/runs.json").read_text())
    rows = load_rows()
    lines, misses, netlists = [], [], set()

    def add(line, why=None):
        lines.append(line)
        if not line[-1].startswith("met") and line[-1] != "note":
            misses.append(line + (why,))

    for run in info["runs"]:
        bench, corner = run["bench"], run["corner"]
        block = BENCHES[bench][0]
        log = Path(f"{root}/{bench}_{corner}.log")
        text = log.read_text() if log.exists() else ""
        where = f"see {log}"
        points = bench_points(text, bench, corner)
        values = {}
        vfile = Path(f"{root}/{bench}_{corner}/spec/values.csv")
        if vfile.exists():
            for v in csv.DictReader(vfile.open()):
                values.setdefault(v["row"], []).append((v["where"], float(v["value"])))
        printed = {m.group(1): m.group(2) for m in map(ROW.match, text.splitlines()) if m}
        netlists.update((bench, m.group(1)) for m in map(NETLIST.search, text.splitlines()) if m)
        no_samples = "--samples" in run["cmd"]
        expected = [r for r in rows.values() if r["figure"].split(".")[0] == bench
                    and not (no_samples and r.get("samples"))]
        n_missed = len(misses)
        for r in expected:
            fig = r["figure"].split(".")[1]
            worst = min if r.get("min") is not None else max
            pts = {}
            for w, x in values.get(r["name"], []):
                pts[w] = worst(pts.get(w, x), x)
            pts = list(pts.items())
            value = " / ".join(fmt(x) for _, x in pts)
            if not pts:
                got = [x for q in points if fig in q for x in q[fig]]
                value = "..".join(dict.fromkeys([fmt(min(got)), fmt(max(got))])) if got else "none"
            at = [w.split(" ", 1)[1].split("=")[1] for w, _ in pts if " " in w]
            if at:
                fig += " (" + " / ".join(at) + ")"
            status = printed.get(r["name"])
            verdict = "met" if status and status.startswith("met") else "missed"
            add((block, bench, corner, f"{r['name']}: {fig}", value,
                 f"{limit_text(r)} {r.get('unit', '')}".strip(), verdict),
                f"signoff printed 'row {r['name']}, {status}'" if status
                else f"signoff printed no verdict for the row (exit {run['rc']}); {where}")
        judged = {r["figure"] for r in rows.values()}
        for (b, key), (words, bound, unit) in READ.items():
            if b == bench and f"{b}.{key}" not in judged:
                got = [min(p[key]) for p in points if key in p]
                ok = bool(got) and min(got) >= bound and run["rc"] == 0
                add((block, bench, corner, f"{key} ({words})", fmt(min(got)) if got else "none",
                     f"at least {fmt(bound)} {unit}", "met (read)" if ok else "missed (read)"),
                    f"exit {run['rc']}; {where}")
        for (b, key), (words, unit) in NOTE.items():
            if b == bench:
                got = [max(p[key]) for p in points if key in p]
                add((block, bench, corner, f"{key} ({words})",
                     f"{fmt(max(got))} {unit}" if got else "none",
                     "none here; div_match is held at tt with mismatch",
                     "note" if got and run["rc"] == 0 else "missed"),
                    f"exit {run['rc']}; {where}")
        if run["rc"] != 0 and len(misses) == n_missed:
            add((block, bench, corner, "run", f"exit {run['rc']}", "completes", "missed"), where)
    return info, lines, misses, netlists


DOC = """# Crossing corners

The crossing corners are the points inside the specification's ranges that CI's tt,
slow_cold and fast_hot do not reach: slow and cold, fast and hot at the low supply, slow MOS
against fast passives and the reverse, and the skewed MOS corners at both ends of supply and
temperature. review/crossings.toml adds them to the sign-off configuration, with the reason
for each corner's supply, temperature, vddc and passives beside it; it lies outside signoff/,
so CI does not run it. `make crossings` runs each block's shortest bench there, three runs at
a time, each as

```
{cmd}
```

(the divider's bench with `--samples 0`), and writes this page from what signoff printed.

## Results

{about}

| block | bench | crossing | figure | value | limit | verdict |
|---|---|---|---|---|---|---|
{rows}

## Misses

{misses}
"""


def write_doc(root, doc):
    info, lines, misses, netlists = table(root)
    cmd = f"signoff sim {CONFIG} BENCH --corner CROSSING --out {root}/BENCH_CROSSING -j 1"
    # signoff names the schematic cells of each run; a run with none left is all extracted
    drawn = sorted({bench for bench, line in netlists if not line.startswith("Schematic")})
    source = "the schematic"
    if drawn:
        names = " and ".join([", ".join(drawn[:-1]), drawn[-1]] if len(drawn) > 1 else drawn)
        source = (f"the extracted core (beryl_ota, beryl_bias) in the {names} "
                  "runs and from the schematic elsewhere")
    about = [f"Every value is from {source}, run by `make crossings` on {info['date']} "
             f"({len(info['runs'])} runs, {info['wall_s']} s). A row's verdict is the one "
             "signoff printed for it at that crossing."]
    if any(l[-1].endswith("(read)") for l in lines):
        about.append("Figures marked 'read' have no row: their verdict is read here against "
                     "the bound the design holds them to (slew at least 2 V/us each way, loop "
                     "gain at 0.15 V at least 60 dB), and is not judged by signoff.")
    about.append("The divider's row is held at tt with mismatch, so here its bench runs "
                 "without samples and its residual stands as a note. Where a row runs at two "
                 "loads, the value gives both in the order of the figure column.")
    rows = "\n".join("| " + " | ".join(l) + " |" for l in lines)
    if misses:
        text = "\n".join(f"- {m[0]}, {m[1]} at {m[2]}: {m[3]} {m[4]} against {m[5]}; {m[7]}."
                         for m in misses)
    else:
        text = "None: every run completed, and every row is met at every crossing run."
    Path(doc).write_text(DOC.format(cmd=cmd, about=textwrap.fill(" ".join(about), 95),
                                    rows=rows, misses=text))
    return misses


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("root", nargs="?", default="build/crossings")
    ap.add_argument("--doc", default="doc/crossings.md")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--doc-only", action="store_true")
    a = ap.parse_args()
    if not a.doc_only:
        run_all(a.root, a.jobs)
    misses = write_doc(a.root, a.doc)
    print(f"{len(misses)} misses; {a.doc} written")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
