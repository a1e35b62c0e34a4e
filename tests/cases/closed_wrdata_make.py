# ============================================================================
# closed_wrdata_make.py    writes the closed_wrdata_*.txt test waveforms
# ============================================================================

from pathlib import Path

import numpy as np

HERE    = Path(__file__).resolve().parent
HEADER  = ("time v(ref) v(fb) v(clk) v(xdut.vctrl) v(k2) v(k1) v(k0) i(vvdd)")
ROWS    = 200
STOP    = 2e-9


def rows(count=ROWS, stop=STOP):
    time = np.linspace(0, stop, count)
    data = np.column_stack([time, 0.35 + 0.35 * np.sin(2 * np.pi * 250e6 * time),
                            np.zeros(count), np.zeros(count), np.full(count, 0.3),
                            np.full(count, 0.7), np.zeros(count), np.zeros(count), np.full(count, -1e-3)])
    return [" ".join(f"{value:.6e}" for value in row) for row in data]


def write(name, lines):
    (HERE / name).write_text("\n".join([HEADER] + lines) + "\n")


def main():
    good = rows()
    write("closed_wrdata_good.txt", good)

    short = list(good)
    short[120] = " ".join(short[120].split()[:5])
    write("closed_wrdata_short_row.txt", short)

    broken = list(good)
    broken[80] = broken[80].replace(broken[80].split()[4], "nan", 1)
    write("closed_wrdata_nan.txt", broken)

    write("closed_wrdata_columns.txt", [" ".join(line.split()[:8]) for line in good])
    write("closed_wrdata_cut.txt", rows(ROWS, STOP / 2))

    text = list(good)
    text[50] = "doAnalyses: TRAN:  Timestep too small"
    write("closed_wrdata_text.txt", text)


if __name__ == "__main__":
    main()
