"""The stack's least saturation margins over the seven corners as the pair's inversion falls, with the
bias sized by jamlay.tia.rules; the table in the note on the search's evaluator comes from this run."""

import argparse
import copy
import sys

from jamlay.tia import evaluate, netlist, score

STACK = ("m1", "m2", "m1c", "m2c", "m5", "m3", "m4", "m3c", "m4c")


def points(design):
    found = []
    for ratio in (16, 10):
        for units in (16, 64, 256):
            point = copy.deepcopy(design)
            point["tail"]["ratio"] = ratio
            point["pair"]["units"] = units
            found.append(point)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python doc/runs/rule_sweep.py")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/rule_sweep")
    arguments = parser.parse_args(argv)
    design = netlist.read()
    chosen = points(design)
    results = evaluate.evaluate(chosen, score.CORNERS, arguments.out, jobs=arguments.jobs)
    reference = evaluate.nominals(evaluate.corners_named(("tt",)))[0]["tt"]["tail_ma"] / design["tail"]["ratio"]
    print("ratio units  IC(M1)  " + " ".join(f"{name:>6}" for name in STACK) + "  score")
    for point, (result, figures) in zip(chosen, results):
        if any("error" in entry for entry in figures.values()):
            print(f"{point['tail']['ratio']:5} {point['pair']['units']:5}  failed: {result.misses[0]}")
            continue
        pair = point["pair"]
        width = pair["w"] * pair["fingers"] * pair["units"]
        inversion = point["tail"]["ratio"] / 2 * reference * 1e-3 / (1.14996e-07 * width / pair["l"])
        least = [min(entry[f"margin_{name}"] for entry in figures.values()) for name in STACK]
        verdict = "feasible" if result.feasible else f"short {result.shortfall:.3f}"
        print(f"{point['tail']['ratio']:5} {pair['units']:5}  {inversion:6.2f}  "
              + " ".join(f"{value:6.3f}" for value in least) + f"  {verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
