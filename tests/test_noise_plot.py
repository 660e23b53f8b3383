import importlib.util
import json
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("noise_plot", ROOT / "benches/noise/plot.py")
noise_plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_plot)


def spectra():
    frequency = np.logspace(4, 9, 50).tolist()
    lane = {name: {"frequency_hz": frequency, "phase_noise_dbc": [-120.0] * 50, "jitter_ps": 0.5}
            for name in noise_plot.LABELS}
    return {"lane": lane, "dco_free_running": {"white_coefficient": 1200.0, "flicker_coefficient": 6e6},
            "corner": "ss", "wire_scale": 1.0, "lane_hz": 3e9}


def test_plot_writes_a_small_image(tmp_path):
    path = tmp_path / "noise_spectra_ss.json"
    path.write_text(json.dumps(spectra()))
    image = tmp_path / "plots" / "phase_noise_ss.png"
    assert noise_plot.main([str(path), str(image)]) == 0
    data = image.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 100_000 and b"benches/noise/plot.py" in data


def test_garbled_spectra_fail(tmp_path, capsys):
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{not json")
    assert noise_plot.main([str(garbled), str(tmp_path / "a.png")]) == 1
    data = spectra()
    del data["lane"]["dco"]
    short = tmp_path / "short.json"
    short.write_text(json.dumps(data))
    assert noise_plot.main([str(short), str(tmp_path / "b.png")]) == 1
    data = spectra()
    data["lane"]["loop"]["phase_noise_dbc"] = data["lane"]["loop"]["phase_noise_dbc"][:10]
    cut = tmp_path / "cut.json"
    cut.write_text(json.dumps(data))
    assert noise_plot.main([str(cut), str(tmp_path / "c.png")]) == 1
    assert noise_plot.main([str(tmp_path / "none.json"), str(tmp_path / "d.png")]) == 1
    assert not any(tmp_path.glob("*.png"))
    assert "dco" in capsys.readouterr().err
