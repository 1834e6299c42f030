#!/usr/bin/env python3
import argparse
import collections
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run_seconds(folder):
    """Span of one run from its folder's file times: the deck is written first, the logs last."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file() and not path.is_symlink()]
    if len(times) < 2:
        raise SystemExit(f"bench_times: {folder} holds too few files to time")
    return max(times) - min(times)


def bench_spans(spec):
    spans = collections.defaultdict(list)
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            spans[bench.name].append(run_seconds(run))
    if not spans:
        raise SystemExit(f"bench_times: no bench runs under {spec}")
    return spans


def main():
    parser = argparse.ArgumentParser(
        description="Runs and CPU time of each bench of a signoff run. The run's measured CPU total is "
                    "shared out in proportion to the runs' spans, since signoff gives each run one core.")
    parser.add_argument("--run", type=pathlib.Path, default=ROOT / "build/signoff/tia")
    parser.add_argument("--cpu", type=float, required=True,
                        help="user plus system seconds of the whole run, from /usr/bin/time")
    arguments = parser.parse_args()

    spans = bench_spans(arguments.run / "spec")
    total = sum(sum(values) for values in spans.values())
    scale = arguments.cpu / total
    print(f"| Bench | Runs | CPU each (s) | CPU total (min) |")
    print(f"|---|---|---|---|")
    for bench, values in sorted(spans.items(), key=lambda item: -sum(item[1])):
        cpu = sum(values) * scale
        print(f"| {bench} | {len(values)} | {cpu / len(values):.1f} | {cpu / 60:.1f} |")
    print(f"| total | {sum(len(values) for values in spans.values())} | | {arguments.cpu / 60:.1f} |")
    print(f"spans add up to {total:.0f} s against {arguments.cpu:.0f} s of CPU (factor {scale:.3f})", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
