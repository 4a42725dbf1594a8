"""Command line: python -m enqlatch.alg1 {verify,check,matrix,mutants,bench} ..."""

from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from .model import LatchError, closure, find_loop, format_matrix, parse_matrix, ring_latch, verify
from .mutants import judge, single_rewirings
from .netlist import read_netlist

SPICE_SUFFIXES = {".sp", ".spice", ".cir", ".cdl", ".net", ".ckt", ".spi"}


def load(args):
    """(latch, netlist result or None) from a matrix file or a SPICE netlist."""
    path = Path(args.latch)
    text = path.read_text()
    fmt = args.format
    if fmt == "auto":
        fmt = "spice" if path.suffix.lower() in SPICE_SUFFIXES else "matrix"
    if fmt == "matrix":
        return parse_matrix(text), None
    net = read_netlist(text, args.top, tuple(args.vdd), tuple(args.vss))
    return net.latch, net


def sizes(args):
    return range(1, args.max_flips + 1)


def cmd_verify(args) -> int:
    latch, net = load(args)
    report = verify(latch, sizes(args))
    print(f"{args.latch}: {len(latch.nodes)} nodes")
    print(report.summary())
    for kept in report.kept[:args.show]:
        print(f"kept {{{', '.join(kept.flipped)}}}: loop {' -> '.join(kept.loop + kept.loop[:1])}")
    if len(report.kept) > args.show:
        print(f"... {len(report.kept) - args.show} more kept sets (all in the JSON file)")
    polarity = net.polarity_error() if net else None
    if polarity:
        print(f"polarity: {polarity}")
    if args.json:
        data = {"source": str(args.latch), "max_flips": args.max_flips, **report.to_json()}
        if net:
            data["polarity_error"] = polarity
        Path(args.json).write_text(json.dumps(data, indent=1) + "\n")
    verdict = report.good and not polarity
    print("recovers from every set tried" if verdict
          else "FAIL: the latch does not recover from every set tried")
    return 0 if verdict else 1


def cmd_check(args) -> int:
    latch, _ = load(args)
    real = closure(latch, args.nodes)
    loop = find_loop(latch, real)
    print(f"closure: {', '.join(real)}")
    print(f"loop: {' -> '.join(loop + loop[:1])}" if loop else "no loop: the error is not kept")
    return 1 if loop else 0


def cmd_matrix(args) -> int:
    latch, _ = load(args)
    sys.stdout.write(format_matrix(latch))
    return 0


def cmd_mutants(args) -> int:
    latch, _ = load(args)
    verdicts = [judge(m, args.max_flips) for m in single_rewirings(latch)]
    caught = [v for v in verdicts if v.caught]
    by_size: dict[str, int] = {}
    for v in caught:
        key = "isolated node" if v.isolated else f"kept set of {len(v.first_kept)}"
        by_size[key] = by_size.get(key, 0) + 1
    print(f"{len(verdicts)} single-input rewirings, {len(caught)} caught with up to "
          f"{args.max_flips} flips")
    for key, count in sorted(by_size.items()):
        print(f"  {key}: {count}")
    for v in verdicts:
        if not v.caught:
            print(f"  not caught: {v.describe()}")
    if args.json:
        Path(args.json).write_text(json.dumps([
            {"mce": v.mutant.mce, "was": v.mutant.was, "now": v.mutant.now, "caught": v.caught,
             "isolated": v.isolated, "first_kept": v.first_kept, "loop": v.loop}
            for v in verdicts], indent=1) + "\n")
    return 0 if len(caught) == len(verdicts) else 1


def cmd_bench(args) -> int:
    runs = [(f"{args.latch} (22 nodes), 1..5 flips", parse_matrix(Path(args.latch).read_text()), 5),
            (f"{args.latch}, 1..4 flips", parse_matrix(Path(args.latch).read_text()), 4),
            ("synthetic ring latch (64 nodes), 1..4 flips", ring_latch(32, 14), 4)]
    for label, latch, top in runs:
        start = time.perf_counter()
        report = verify(latch, range(1, top + 1))
        took = time.perf_counter() - start
        tried, kept = sum(report.tried.values()), len(report.kept)
        print(f"{label}: {tried} sets, {kept} kept, {took:.3f} s, {tried / took:,.0f} sets/s")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m enqlatch.alg1",
                                 description="Algorithm 1 (LDAVPM paper): MNU-recovery check")
    sub = ap.add_subparsers(dest="cmd", required=True)

    def latch_command(name, func, help):
        p = sub.add_parser(name, help=help)
        p.add_argument("latch", help="matrix text file or SPICE/CDL netlist")
        p.add_argument("--format", choices=("auto", "matrix", "spice"), default="auto",
                       help="input kind (auto: by file suffix)")
        p.add_argument("--top", help="subckt holding the latch (default: the uninstantiated one)")
        p.add_argument("--vdd", action="append", default=[], help="power net name (repeatable)")
        p.add_argument("--vss", action="append", default=[], help="ground net name (repeatable)")
        p.set_defaults(func=func)
        return p

    p = latch_command("verify", cmd_verify, "run Algorithm 1 over all flip sets")
    p.add_argument("--max-flips", type=int, default=4)
    p.add_argument("--json", help="write the report (kept node sets) to this file")
    p.add_argument("--show", type=int, default=20, help="kept sets to print")
    p = latch_command("check", cmd_check, "closure and loop of one flip set")
    p.add_argument("nodes", nargs="+")
    latch_command("matrix", cmd_matrix, "print the latch matrix (e.g. of a netlist)")
    p = latch_command("mutants", cmd_mutants, "rewire each C-element input, run Algorithm 1")
    p.add_argument("--max-flips", type=int, default=4)
    p.add_argument("--json", help="write every mutant's verdict to this file")
    p = sub.add_parser("bench", help="sets per second on the 22-node and a 64-node latch")
    p.add_argument("latch", help="matrix file of the 22-node latch")
    p.set_defaults(func=cmd_bench)

    args = ap.parse_args(argv)
    try:
        return args.func(args)
    except (LatchError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
