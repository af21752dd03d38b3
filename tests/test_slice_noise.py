import numpy as np
import pytest

import slice_noise
from synthetic import NS, write_table
from waveform import MeasurementError

VDD = 1.2


def ramp(time, start_ns, begin, end, width_ns=0.1):
    """A linear edge from begin to end over width_ns, starting at start_ns."""
    share = np.clip((time - start_ns * NS) / (width_ns * NS), 0, 1)
    return begin + (end - begin) * share


def decision(value, decide_ns, loser_ok=True):
    """SAE rising through VDD/2 at 1.05 ns and the losing latch output through VDD/2 decide_ns later."""
    time = np.arange(0, 4001) * 1e-3 * NS
    sae = ramp(time, 1.0, 0, VDD)
    falling = ramp(time, 1.05 + decide_ns - 0.05, VDD, 0)
    holding = np.full_like(time, VDD) if loser_ok else ramp(time, 1.05 + decide_ns + 0.2, VDD, 0)
    outn, outp = (falling, holding) if value else (holding, falling)
    return time, {"v(vdd)": np.full_like(time, VDD), "v(sae)": sae, "v(xsa.outn)": outn, "v(xsa.outp)": outp}


def spectrum(white_nv=10.0, corner_hz=0.0):
    """A density of white_nv nV/rtHz, with a 1/f part that equals it at corner_hz."""
    frequency = np.logspace(3, 11, 401)
    density = white_nv * 1e-9 * np.sqrt(1 + corner_hz / frequency)
    return frequency, density


def write_run(folder, one_ns, zero_ns, white_nv=10.0):
    for name, value, at in (("decision_one.dat", 1, one_ns), ("decision_zero.dat", 0, zero_ns)):
        write_table(folder / name, *decision(value, at))
    frequency, density = spectrum(white_nv)
    columns = np.column_stack([frequency, density, density * 0.07])
    np.savetxt(folder / "spectrum.dat", columns, fmt="% .10e", header=" frequency inoise_spectrum onoise_spectrum",
               comments="")


def test_decision_time_of_either_value():
    assert slice_noise.decision_time(*decision(1, 0.32), 1) == pytest.approx(0.32 * NS, abs=2e-3 * NS)
    assert slice_noise.decision_time(*decision(0, 0.45), 0) == pytest.approx(0.45 * NS, abs=2e-3 * NS)


def test_a_decision_the_wrong_way_or_with_both_outputs_falling_fails():
    with pytest.raises(MeasurementError):
        slice_noise.decision_time(*decision(0, 0.32), 1)
    with pytest.raises(MeasurementError):
        slice_noise.decision_time(*decision(1, 0.32, loser_ok=False), 1)


def test_band_rms_of_white_and_flicker_noise():
    frequency, density = spectrum(10.0)
    # 10 nV/rtHz over 1 GHz is 316 uV
    assert slice_noise.band_rms(frequency, density, 1e3, 1e9) == pytest.approx(316.2e-6, rel=1e-3)
    assert slice_noise.band_rms(frequency, density, 1e3, 0.25e9) == pytest.approx(158.1e-6, rel=1e-3)
    # a density squared of 1e-12/f V^2/Hz integrates to 1e-12 ln(1e9/1e3) V^2
    frequency, density = spectrum(0.0001, corner_hz=1e14)
    flicker = np.sqrt(1e-12 * np.log(1e6))
    assert slice_noise.band_rms(frequency, density, 1e3, 1e9) == pytest.approx(flicker, rel=1e-3)


def test_band_outside_the_sweep_or_negative_density_fails():
    frequency, density = spectrum(10.0)
    with pytest.raises(MeasurementError):
        slice_noise.band_rms(frequency, density, 1e2, 1e9)
    with pytest.raises(MeasurementError):
        slice_noise.band_rms(frequency, density, 1e3, 1e12)
    with pytest.raises(MeasurementError):
        slice_noise.band_rms(frequency, -density, 1e3, 1e9)


@pytest.mark.parametrize("one_ns, zero_ns", [(0.25, 0.5), (0.5, 0.25)])
def test_band_follows_the_shorter_decision(tmp_path, capsys, one_ns, zero_ns):
    write_run(tmp_path, one_ns, zero_ns)
    assert slice_noise.main(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["decide1_ns"]) == pytest.approx(one_ns, abs=2e-3)
    assert float(printed["decide0_ns"]) == pytest.approx(zero_ns, abs=2e-3)
    # 1/(2 x 0.25 ns) is 2 GHz, and 10 nV/rtHz over it 447 uV
    assert float(printed["band_ghz"]) == pytest.approx(2.0, rel=0.01)
    assert float(printed["density_nv"]) == pytest.approx(10.0, rel=1e-3)
    assert float(printed["noise_uv"]) == pytest.approx(447.2, rel=0.01)


def test_missing_or_garbled_files_fail(tmp_path, capsys):
    write_run(tmp_path, 0.3, 0.4)
    (tmp_path / "decision_zero.dat").unlink()
    assert slice_noise.main(["--folder", str(tmp_path)]) == 1
    write_run(tmp_path, 0.3, 0.4)
    (tmp_path / "spectrum.dat").write_text(" time inoise_spectrum onoise_spectrum\n 1e3 1e-8 1e-9\n 1e4 1e-8 1e-9\n")
    assert slice_noise.main(["--folder", str(tmp_path)]) == 1
    write_run(tmp_path, 0.3, 0.4)
    (tmp_path / "spectrum.dat").write_text(" frequency inoise_spectrum onoise_spectrum\n 1e3 1e-8\n")
    assert slice_noise.main(["--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
