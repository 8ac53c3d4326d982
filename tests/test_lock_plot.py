# ============================================================================
# test_lock_plot.py      Lock transient plot of the long transistor runs
# ============================================================================

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import lock_plot  # noqa: E402


def run_folder(folder, cycles, windows=((1e-3, 2e-6, 3e-6), (1e-2, 3e-6, 4e-6))):
    folder.mkdir(parents=True)
    lines = ["edge,time_us,frequency_mhz,fine,integral,lock"]
    for edge in range(cycles):
        lines.append(f"{edge},{0.002 + edge * 0.02:.6f},{900.3 - 0.3 * edge / cycles:.6f},{130 - edge // 100},"
                     f"{129.5 - edge / 200:.1f},{int(edge > 50)}")
    lines[-1] = lines[-1].replace("900.000300", "nan")
    (folder / "cycles.csv").write_text("\n".join(lines) + "\n")
    (folder / "long.json").write_text(json.dumps({"windows": [list(window) for window in windows]}))
    return folder


def test_the_plot_is_drawn_from_each_run(tmp_path):
    slow, tt = run_folder(tmp_path / "slow", 300), run_folder(tmp_path / "tt", 300)
    png = tmp_path / "lock.png"
    assert lock_plot.main(["--run", f"slow={slow}", "--run", f"tt={tt}", "--commit", "abc1234",
                           "--out", str(png)]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_a_settle_stage_with_no_ripple_window_is_drawn(tmp_path):
    slow = run_folder(tmp_path / "slow", 255, windows=())
    png = tmp_path / "lock.png"
    assert lock_plot.main(["--run", f"slow={slow}", "--commit", "abc1234", "--out", str(png)]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_a_missing_or_short_run_draws_nothing(tmp_path, capsys):
    png = tmp_path / "lock.png"
    assert lock_plot.main(["--run", f"slow={tmp_path / 'none'}", "--commit", "abc1234", "--out", str(png)]) == 1
    assert "missing" in capsys.readouterr().err
    short = run_folder(tmp_path / "short", 40)
    assert lock_plot.main(["--run", f"slow={short}", "--commit", "abc1234", "--out", str(png)]) == 1
    assert "too few" in capsys.readouterr().err
    assert not png.exists()
    assert lock_plot.main(["--run", "slow", "--commit", "abc1234", "--out", str(png)]) == 1
    assert "not CORNER=FOLDER" in capsys.readouterr().err
