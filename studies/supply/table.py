"""Least K and B1 and the right-half-plane poles of every run of the supply study, by supply inductance."""
import pathlib
import re
import sys

FIGURES = [f"{kind}_{mode}_{supply}" for mode in ("narrow", "wide")
           for supply in ("ideal", "supplied") for kind in ("k", "b1")]
POLES = [f"rhp_{probe}_{mode}_{supply}" for probe in ("gate", "vdd") for mode in ("narrow", "wide")
         for supply in ("ideal", "supplied")]


def read(log, figures=FIGURES):
    text = log.read_text()
    if "Error" in text:
        raise SystemExit(f"supply: {log} holds an ngspice error")
    values = {}
    for name in figures:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            raise SystemExit(f"supply: {log} prints {name} {len(found)} times")
        values[name] = float(found[0])
    return values


def main(folder):
    rows = []
    for henry in ("0p2n", "0p5n", "1n"):
        logs = sorted(pathlib.Path(folder, f"supply_{henry}.sim.sp", "spec", "sp").glob("*/run.log"))
        if len(logs) != 27:
            raise SystemExit(f"supply: {henry} has {len(logs)} runs, not 27")
        points = {log.parent.name: read(log) for log in logs}
        posts = sorted(pathlib.Path(folder, f"supply_{henry}.sim.poles", "spec", "poles").glob("*/post.log"))
        if len(posts) != 27:
            raise SystemExit(f"supply: {henry} has {len(posts)} pole runs, not 27")
        for post in posts:
            points[post.parent.name].update(read(post, POLES))
        if henry == "0p2n":
            rows.append(("0", points, "ideal"))
        rows.append((henry.replace("p", ".").replace("n", ""), points, "supplied"))

    print("| supply nH | mode | least K | at | least B1 | at | right-half-plane poles (27 points, both nodes) |")
    print("|---|---|---|---|---|---|---|")
    for henry, points, supply in rows:
        for mode in ("narrow", "wide"):
            k_point = min(points, key=lambda p: points[p][f"k_{mode}_{supply}"])
            b1_point = min(points, key=lambda p: points[p][f"b1_{mode}_{supply}"])
            poles = sum(values[f"rhp_{probe}_{mode}_{supply}"] for values in points.values()
                        for probe in ("gate", "vdd"))
            print(f"| {henry} | {mode} | {points[k_point][f'k_{mode}_{supply}']:.3f} | {k_point} "
                  f"| {points[b1_point][f'b1_{mode}_{supply}']:.3g} | {b1_point} | {poles:g} |")


if __name__ == "__main__":
    main(sys.argv[1])
