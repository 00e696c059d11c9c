import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from benches import reset


def clean_log():
    lines = []
    for label in reset.SAMPLES:
        for port, width in reset.PORTS.items():
            if port == "reg_rdata":
                lines += [f"sample {label} reg_rdata {address:02x} {'0' * width}"
                          for address in range(reset.ADDRESSES)]
            else:
                lines.append(f"sample {label} {port} {'1' * width}")
    lines.append("done")
    return lines


def replace(lines, prefix, levels):
    return [f"{prefix} {levels}" if line.startswith(prefix + " ") else line for line in lines]


class CountTest(unittest.TestCase):

    def test_clean_log(self):
        self.assertEqual(reset.count_unknown("\n".join(clean_log())), (0, 96))

    def test_three_unknown_bits(self):
        lines = clean_log()
        lines = replace(lines, "sample released pi_t", "1111111111111x11")
        lines = replace(lines, "sample running status", "z111")
        lines = replace(lines, "sample running reg_rdata 13", "x000000000000000")
        unknown, checked = reset.count_unknown("\n".join(lines))
        self.assertEqual((unknown, checked), (3, 96))

    def test_a_bit_counts_once(self):
        lines = clean_log()
        lines = replace(lines, "sample released word", "1" * 23 + "x")
        lines = replace(lines, "sample running word", "1" * 23 + "X")
        lines = replace(lines, "sample running reg_rdata 00", "0" * 15 + "x")
        lines = replace(lines, "sample running reg_rdata 3f", "0" * 15 + "z")
        self.assertEqual(reset.count_unknown("\n".join(lines))[0], 2)

    def test_every_bit_unknown(self):
        lines = [line if line == "done" else line.rsplit(" ", 1)[0] + " " + "x" * len(line.rsplit(" ", 1)[1])
                 for line in clean_log()]
        self.assertEqual(reset.count_unknown("\n".join(lines)), (96, 96))

    def test_empty_log_raises(self):
        with self.assertRaises(reset.ResetError):
            reset.count_unknown("")

    def test_garbled_logs_raise(self):
        lines = clean_log()
        cases = {
            "short port": replace(lines, "sample released pi_t", "0" * 15),
            "long port": replace(lines, "sample released cal_en", "01"),
            "no done": lines[:-1],
            "missing sample": [line for line in lines if not line.startswith("sample running trim_e90")],
            "missing address": [line for line in lines if not line.startswith("sample running reg_rdata 2a")],
            "duplicate": lines[:1] + lines,
            "unknown port": lines[:-1] + ["sample running edges 00000000", "done"],
            "stray text": lines[:5] + ["ERROR: something"] + lines[5:],
            "address on a port": replace(lines, "sample released status", "00 0000"),
            "after done": lines + ["sample released cal_en 0"],
            "bad level": replace(lines, "sample released pi_sel_e", "2"),
        }
        for name, case in cases.items():
            with self.subTest(name), self.assertRaises(reset.ResetError):
                reset.count_unknown("\n".join(case))


class RunTest(unittest.TestCase):

    def test_missing_simulator_fails(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, {"PATH": folder}):
            with self.assertRaises(reset.ResetError):
                reset.run(Path(folder) / "work")


if __name__ == "__main__":
    unittest.main()
