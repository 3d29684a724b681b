import os
import subprocess
import sys
import tempfile
import unittest
import importlib.util

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "results_table.py")

specification = importlib.util.spec_from_file_location("results_table", SCRIPT)
table = importlib.util.module_from_spec(specification)
specification.loader.exec_module(table)


def values_text(drop=(), extra=""):
    """every row of the table at every corner, as signoff's values.csv gives it,
    with two values of lock_window at tt"""
    lines = ["row,where,value,unit,netlist"]
    for rows, *_ in table.ROWS:
        for row in rows:
            if row in drop:
                continue
            for corner, value in zip(table.CORNERS, ("1.5", "2", "-0.25")):
                lines.append(f"{row},{corner},{value},ps,schematic")
    lines.append("lock_window,tt,2.75,ns,schematic")
    return "\n".join(lines) + "\n" + extra


def only_at(text, kept):
    """values.csv text with each row in kept left only at its given corners"""
    def wanted(line):
        row, corner = (line.split(",") + [""])[:2]
        return row not in kept or corner in kept[row]
    return "".join(line + "\n" for line in text.splitlines() if wanted(line))


def run(text, *options):
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "values.csv"), "w") as handle:
            handle.write(text)
        return subprocess.run([sys.executable, SCRIPT, folder, *options],
                              capture_output=True, text=True)


class Table(unittest.TestCase):
    def test_markdown(self):
        result = run(values_text())
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(lines[0], "| Row | Limit | tt | slow | fast | Source |")
        self.assertEqual(len(lines), 2 + len(table.ROWS))
        window = [line for line in lines if line.startswith("| lock window of")][0]
        self.assertIn("| 1.5 to 2.75 | 2 | -0.25 |", window)

    def test_first_row_with_a_figure_stands(self):
        text = values_text(drop=("lock_corners",)).replace("lock_typical,slow,2,", "lock_typical,slow,7,")
        result = run(text)
        self.assertEqual(result.returncode, 0, result.stderr)
        line = [line for line in result.stdout.splitlines() if line.startswith("| lock error")][0]
        self.assertIn("| 1.5 | 7 | -0.25 |", line)

    def test_rst(self):
        result = run(values_text(), "--rst")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertTrue(result.stdout.startswith(".. list-table::\n   :header-rows: 1\n"))
        self.assertIn("   * - Row\n     - Limit\n", result.stdout)

    def test_missing_row_fails(self):
        result = run(values_text(drop=("power",)))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no figure for power", result.stderr)

    def test_missing_corner_fails(self):
        text = values_text().replace("band_floor,slow,2,ps,schematic\n", "")
        result = run(text)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no figure for band_floor at slow", result.stderr)

    def test_typical_row_reads_not_judged_elsewhere(self):
        text = only_at(values_text(), {"power": {"tt"}})
        result = run(text)
        self.assertEqual(result.returncode, 0, result.stderr)
        line = [line for line in result.stdout.splitlines() if line.startswith("| supply power")][0]
        self.assertIn("| 1.5 | not judged | not judged |", line)

    def test_slow_row_stands_at_slow_alone(self):
        text = only_at(values_text(), {"path_match_mismatch": {"tt"}, "path_match_mismatch_slow": {"slow"}})
        text = text.replace("path_match_mismatch_slow,slow,2,", "path_match_mismatch_slow,slow,0.05,")
        result = run(text)
        self.assertEqual(result.returncode, 0, result.stderr)
        line = [line for line in result.stdout.splitlines() if line.startswith("| the same with mismatch")][0]
        self.assertIn("| 1.5 | 0.05 | not judged |", line)

    def test_slow_row_missing_at_slow_fails(self):
        text = only_at(values_text(), {"path_match_mismatch": {"tt"}, "path_match_mismatch_slow": set()})
        result = run(text)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no figure for path_match_mismatch_slow", result.stderr)

    def test_unknown_row_fails(self):
        result = run(values_text(extra="jitter_new,tt,1,ps,schematic\n"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("rows not in this table: jitter_new", result.stderr)

    def test_unparsed_value_fails(self):
        result = run(values_text(extra="power,tt,n/a,mW,schematic\n"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("has value 'n/a'", result.stderr)

    def test_unknown_place_fails(self):
        result = run(values_text(extra="power,typical,1,mW,schematic\n"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not a corner", result.stderr)

    def test_no_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no " + os.path.join(folder, "values.csv"), result.stderr)


if __name__ == "__main__":
    unittest.main()
