"""Stand-in for the model runner in the datasheet's tests: writes transfer.csv and dnl.csv of
known content, with code 10's width 1.4 LSB (DNL +0.4) and code 11's 0.6 LSB (DNL -0.4)."""

import argparse
from pathlib import Path

parser = argparse.ArgumentParser()
parser.add_argument("--params", required=True)
parser.add_argument("--dir", required=True)
args = parser.parse_args()
Path(args.params).read_text()
folder = Path(args.dir)
with open(folder / "transfer.csv", "w") as handle:
    handle.write("vs_v,code\n")
    for step in range(0, 200):
        vs = 0.400 + step * 0.0001
        handle.write(f"{vs:.5f},{int(step // 10)}\n")
with open(folder / "dnl.csv", "w") as handle:
    handle.write("code,width_lsb,dnl_lsb,inl_lsb\n")
    inl = 0.0
    for code in range(1, 1023):
        width = {10: 1.4, 11: 0.6}.get(code, 1.0)
        inl += width - 1.0
        handle.write(f"{code},{width:.3f},{width - 1:.3f},{inl:.3f}\n")
