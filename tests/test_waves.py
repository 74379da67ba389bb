import numpy as np
import pytest

from eldwell import waves


def test_crossings_known_times_and_directions():
    t = np.linspace(0, 4e-9, 4001)
    v = np.sin(2 * np.pi * 1e9 * t - np.pi / 2)
    rising = waves.crossings(t, v, 0.0, rising=True)
    falling = waves.crossings(t, v, 0.0, rising=False)
    assert np.allclose(rising, [0.25e-9, 1.25e-9, 2.25e-9, 3.25e-9], atol=1e-13)
    assert np.allclose(falling, [0.75e-9, 1.75e-9, 2.75e-9, 3.75e-9], atol=1e-13)


def test_sample_outside_fails():
    t = np.array([0.0, 1.0, 2.0])
    assert waves.sample(t, [0.0, 2.0, 4.0], [0.5, 1.5]).tolist() == [1.0, 3.0]
    with pytest.raises(waves.WaveError):
        waves.sample(t, [0.0, 2.0, 4.0], [2.5])


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-12 3 4\n")
    data = waves.read_wrdata(path, ["v(a)"])
    assert data["v(b)"].tolist() == [2.0, 4.0]
    assert data["time"].tolist() == [0.0, 1e-12]
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path, ["v(c)"])
    path.write_text("time v(a)\n0 1 2\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path)
