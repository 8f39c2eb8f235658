"""benches/skew_agreement.py on made-up run folders: it passes within 1 ps and fails loudly
on a larger difference or a missing folder, log or figure."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import skew_agreement  # noqa: E402

CORNERS = ["typ", "slow", "fast"]


def write_run(tmp_path, bench, loop):
    """A signoff run folder with bbpd and loop command logs: BENCH and LOOP map a corner to
    the figure printed (None: the log holds no such line)."""
    for name, key, values in (("bbpd", "offset_ps", bench), ("loop", "src_skew_locked_ps", loop)):
        for c, v in values.items():
            log = tmp_path / "spec" / name / c / "command.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            lines = ["# a comment", "sys_path_ps = 9.999", "flip_after_up_ps = 2.0"]
            if v is not None:
                lines.append(f"{key} = {v}")
            log.write_text("\n".join(lines) + "\n")
    # a mismatch sample's folder beside the nominal one must not be read
    sample = tmp_path / "spec" / "bbpd" / "slow_sample_1" / "command.log"
    sample.parent.mkdir(parents=True, exist_ok=True)
    sample.write_text("offset_ps = 99.0\n")
    return tmp_path


def test_within_one_ps_passes(tmp_path):
    run = write_run(tmp_path, {"typ": 5.507, "slow": 14.027, "fast": 1.362},
                    {"typ": 5.59, "slow": 13.33, "fast": 1.27})
    rows, faults = skew_agreement.compare(run, CORNERS)
    assert faults == []
    assert [r[0] for r in rows] == CORNERS
    assert abs(rows[1][3] - 0.697) < 1e-9
    assert skew_agreement.main(["x", str(run)]) == 0


def test_over_one_ps_fails(tmp_path):
    run = write_run(tmp_path, {"typ": 5.507, "slow": 14.027, "fast": 1.362},
                    {"typ": 5.59, "slow": 12.63, "fast": 1.27})
    rows, faults = skew_agreement.compare(run, CORNERS)
    assert len(faults) == 1 and faults[0].startswith("slow:")
    assert skew_agreement.main(["x", str(run)]) == 1


def test_missing_figure_fails(tmp_path):
    run = write_run(tmp_path, {"typ": 1.0, "slow": 1.0, "fast": 1.0},
                    {"typ": 1.0, "slow": None, "fast": 1.0})
    _, faults = skew_agreement.compare(run, CORNERS)
    assert len(faults) == 1 and "src_skew_locked_ps" in faults[0]


def test_missing_corner_fails(tmp_path):
    run = write_run(tmp_path, {"typ": 1.0, "slow": 1.0}, {"typ": 1.0, "slow": 1.0, "fast": 1.0})
    _, faults = skew_agreement.compare(run, CORNERS)
    assert len(faults) == 1 and faults[0].startswith("fast:") and "does not exist" in faults[0]


def test_no_run_at_all_fails(tmp_path):
    assert skew_agreement.main(["x", str(tmp_path / "nothing")]) == 1


def test_corners_are_the_specifications():
    assert skew_agreement.corners() == CORNERS
