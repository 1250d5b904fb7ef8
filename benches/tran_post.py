import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "tools"))
import harmonics

CYCLES = 4


def frequency(log_path):
    with open(log_path, encoding="utf-8", errors="replace") as handle:
        found = re.findall(r"^fsig_hz = ([-+0-9.eE]+)\s*$", handle.read(), re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{log_path}: expected one 'fsig_hz = number' line, found {len(found)}")
    return float(found[0])


def normal_mode(path, vdd):
    times, test_en = harmonics.read_wrdata(path, 4)
    high = [t for t, v in zip(times, test_en) if v > vdd / 2]
    if high:
        raise ValueError(f"{path}: test_en rose at {high[0]:g} s, the record is not in normal mode")


def tone(path, fsig, vdd):
    normal_mode(path, vdd)
    pin = harmonics.measure(*harmonics.read_wrdata(path, 2), fsig, CYCLES, detrend=True)
    out = harmonics.measure(*harmonics.read_wrdata(path, 3), fsig, CYCLES, detrend=True)
    return pin, out


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    fsig = frequency(os.path.join(folder, "run.log"))
    pin25, out25 = tone(os.path.join(folder, "tran25.txt"), fsig, vdd)
    pin40, out40 = tone(os.path.join(folder, "tran40.txt"), fsig, vdd)
    print(f"pin_peak_mv = {1000 * pin25['fundamental']:.4f}")
    print(f"out_peak_mv = {1000 * out25['fundamental']:.4f}")
    print(f"gain_db = {20 * math.log10(out25['fundamental'] / pin25['fundamental']):.4f}")
    print(f"thd_pct = {out25['thd_pct']:.4f}")
    print(f"pin40_peak_mv = {1000 * pin40['fundamental']:.4f}")
    print(f"thd40_pct = {out40['thd_pct']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"tran_post: {error}", file=sys.stderr)
        sys.exit(1)
