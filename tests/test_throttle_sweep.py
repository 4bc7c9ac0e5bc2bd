"""Throttle sweep level table"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import throttle_sweep


def rtl_codes():
    text = (ROOT / "rtl" / "fr_burst.sv").read_text()
    return {int(level): int(code) for level, code in re.findall(r"4'd(\d+):\s*throttle = 6'd(\d+);", text)}


def test_codes_follow_rtl():
    # Compare each swept level with the logic's own table
    table = rtl_codes()
    assert len(table) == 14
    for level, code in throttle_sweep.CODES.items():
        print(f"level {level}: sweep code {code}, logic code {table[level]}")
        assert table[level] == code


def test_sweep_holds_codes_8_to_32():
    assert sorted(throttle_sweep.CODES.values()) == [8, 10, 12, 16, 32]
