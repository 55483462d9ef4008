#!/usr/bin/env python3
"""Writes the logic bench's tuning table from a `tuning` bench run.

    .venv/bin/python model/tuning_table.py RUN_FOLDER [--commit SHA] [--out OUT]

RUN_FOLDER holds the bench's tuning.json (benches/vioquad.py tuning); --commit names the
commit whose blocks and benches the run simulated; OUT defaults to model/tables/tuning_tt.json. The table keeps what the plant (model/plant.py) reads: for every
DM code the oscillator's frequency at vtune 0.3, 0.6 and 0.9 V at CM code 16 (GHz), and the
CM bank's worst residual pull (cm_pull_frac), with a header naming this script, the run folder,
its corner and the date of the run's file.
"""
import argparse
import datetime
import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def main():
    ap = argparse.ArgumentParser(description="the logic bench's tuning table from a tuning run")
    ap.add_argument("run")
    ap.add_argument("--commit", default=None)
    ap.add_argument("--out", default=str(ROOT / "model" / "tables" / "tuning_tt.json"))
    args = ap.parse_args()
    run = pathlib.Path(args.run).resolve()
    out = pathlib.Path(args.out)
    src = run / "tuning.json"
    res = json.loads(src.read_text())
    bands = res["bands"]
    if len(bands) != 32 or any(len(b) != 3 for b in bands):
        raise ValueError(f"{src}: bands must be 32 x 3")
    corner = run.name.split("_")[0]
    stamp = datetime.datetime.fromtimestamp(src.stat().st_mtime, datetime.timezone.utc)
    try:
        rel = run.relative_to(ROOT)
    except ValueError:
        rel = run
    table = {
        "header": (f"Written by model/tuning_table.py from {rel}/tuning.json, the `tuning` bench "
                   f"(signoff sim signoff/vioquad.toml tuning --corner {corner}), run of "
                   f"{stamp:%Y-%m-%d %H:%M} UTC"
                   + (f", on the blocks and benches of commit {args.commit}" if args.commit else "")
                   + ". bands_ghz: per DM code 0..31, f at vtune 0.3, 0.6, 0.9 V, CM code 16."),
        "corner": corner,
        "bands_ghz": [[round(f, 6) for f in b] for b in bands],
        "cm_pull_frac": res["cm_pull_frac"],
        "fmin_ghz": res["fmin_ghz"],
        "fmax_ghz": res["fmax_ghz"],
    }
    out.parent.mkdir(parents=True, exist_ok=True)
    text = json.dumps(table, indent=1)
    rows = ",\n".join("  " + json.dumps(b) for b in table["bands_ghz"])   # one band a line
    text = text.replace(json.dumps(table["bands_ghz"], indent=1).replace("\n", "\n "), "[\n" + rows + "\n ]")
    out.write_text(text + "\n")
    print(f"wrote {out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
