# ------------------------------------------------------------------------------
# sizing_table.py     tables of the schematic sizing runs
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np

WINDOW = (0.9, 1.1)

# extracted eg_lkmon_inv_1 on the standard bench, second edges
EXTRACTED = {"tt": 1.036, "ss": 0.950}
DRAWN = "s2_pw100_pl15_nw42_nl18"

FIGURES = (
    "tplh_ps", "tphl_ps", "tp_ratio",
    "rleak_n", "rdut_n", "share_n", "rleak_p", "rdut_p", "share_p",
    "n_ground_fa", "n_nb_fa", "n_pwr_fa", "n_pb_fa",
    "p_pwr_fa", "p_pb_fa", "p_ground_fa", "p_nb_fa",
)
LINE = re.compile(r"^(\S+?)_(" + "|".join(FIGURES) + r") = (\S+)\s*$")
SIZE = re.compile(r"^(s\d|d2|lvt)_pw(\d+)_pl(\d+)_nw(\d+)_nl(\d+)(?:_nb(\d+))?$")


def parse(text):
    candidates = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            name, figure, value = match.groups()
            candidates.setdefault(name, {})[figure] = float(value)
    return candidates


def read_corner(folder):
    candidates = {}
    for log in sorted(Path(folder).glob("sizing_*.log")):
        for name, figures in parse(log.read_text()).items():
            candidates.setdefault(name, {}).update(figures)
    return candidates


def size_label(name):
    match = SIZE.match(name)
    if not match:
        return name
    pw, pl, nw, nl = (int(value) / 100 for value in match.groups()[1:5])
    label = f"{pw:.2f}/{pl:.2f}  {nw:.2f}/{nl:.2f}"
    if match.group(6):
        label += f" {int(match.group(6)) / 100:.2f}"
    return label


def margin(ratios):
    ratios = np.asarray(ratios, dtype=float)
    return float(np.min(np.minimum(ratios - WINDOW[0], WINDOW[1] - ratios)))


def offsets(tt, ss):
    return {corner: EXTRACTED[corner] - runs[DRAWN]["tp_ratio"]
            for corner, runs in (("tt", tt), ("ss", ss))}


def delay_error_pct(cell, reference):
    errors = np.array([cell["tplh_ps"] / reference["tplh_ps"] - 1.0,
                       cell["tphl_ps"] / reference["tphl_ps"] - 1.0]) * 100.0
    return float(errors[np.argmax(np.abs(errors))])


def best(names, tt, ss, shift):
    scores = [margin([tt[name]["tp_ratio"] + shift["tt"], ss[name]["tp_ratio"] + shift["ss"]])
              for name in names]
    return names[int(np.argmax(scores))]


# ------------------------------------------------------------------------------
# reStructuredText tables
# ------------------------------------------------------------------------------

def rst_table(header, rows):
    columns = list(zip(header, *rows))
    widths = [max(len(cell) for cell in column) for column in columns]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append(" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def ratio_table(names, tt, ss, shift):
    rows = []
    for name in names:
        ratio_tt, ratio_ss = tt[name]["tp_ratio"], ss[name]["tp_ratio"]
        rows.append([size_label(name), f"{ratio_tt:.3f}", f"{ratio_ss:.3f}",
                     f"{margin([ratio_tt, ratio_ss]):.3f}",
                     f"{ratio_tt + shift['tt']:.3f}", f"{ratio_ss + shift['ss']:.3f}",
                     f"{margin([ratio_tt + shift['tt'], ratio_ss + shift['ss']]):.3f}"])
    return rst_table(["p / n (um)", "tt", "ss", "margin", "tt cal", "ss cal", "margin cal"], rows)


def leakage_table(names, runs):
    rows = []
    for name in names:
        figures = runs[name]
        rows.append([size_label(name), f"{figures['tp_ratio']:.3f}",
                     f"{figures['rleak_n']:.2f}", f"{figures['rdut_n']:.2f}", f"{figures['share_n']:.3f}",
                     f"{figures['rleak_p']:.2f}", f"{figures['rdut_p']:.3f}", f"{figures['share_p']:.3f}"])
    return rst_table(["p / n (um)", "ratio", "rleak n", "rdut n", "s n",
                      "rleak p", "rdut p", "s p"], rows)


def main(build):
    tt = read_corner(Path(build) / "tt")
    ss = read_corner(Path(build) / "ss")
    shift = offsets(tt, ss)
    print(f"offset tt {shift['tt']:+.3f}  ss {shift['ss']:+.3f}\n")
    for prefix in ("s1", "s2", "d2", "s3", "lvt"):
        names = [name for name in tt if name.startswith(prefix + "_")
                 and "tp_ratio" in tt[name] and "tp_ratio" in ss.get(name, {})]
        if not names:
            continue
        print(f"{prefix}: best calibrated {best(names, tt, ss, shift)}\n")
        print(ratio_table(names, tt, ss, shift) + "\n")
        for corner, runs in (("tt", tt), ("ss", ss)):
            print(f"{prefix} {corner}\n" + leakage_table(names, runs) + "\n")
    # the NAND errors use the reference chain of their own run
    tt_enable = parse((Path(build) / "tt" / "sizing_enable.log").read_text())
    ss_enable = parse((Path(build) / "ss" / "sizing_enable.log").read_text())
    nands = sorted({name[:-len("_own")] for name in tt_enable if name.endswith("_own")},
                   key=lambda name: int(name[len("nand"):]))
    rows = []
    for nand in nands:
        row = [nand]
        for runs in (tt_enable, ss_enable):
            if nand + "_ring" not in runs or "tphl_ps" not in runs[nand + "_ring"]:
                row += ["", "", ""]
                continue
            own, ring = runs.get(nand + "_own"), runs.get(nand + "_ring")
            row += [f"{own['tp_ratio']:.3f}",
                    f"{delay_error_pct(own, runs[DRAWN]):+.1f}",
                    f"{delay_error_pct(ring, runs[DRAWN]):+.1f}"]
        rows.append(row)
    if rows:
        print(rst_table(["candidate", "tt ratio", "tt own %", "tt ring %",
                         "ss ratio", "ss own %", "ss ring %"], rows))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/sizing")
