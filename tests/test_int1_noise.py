import numpy as np
import pytest

from fortrim.int1_noise import (NoiseError, device_totals, inband_power, instance,
                                is_poly_resistor, phase_noise, read_raw)

FREQ = np.logspace(0, 8, 321)


def write_raw(path, vectors):
    # ngspice ASCII raw layout: index and first value on one line, the rest tab-indented
    names = list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {FREQ.size}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    lines.append("Values:")
    for point in range(FREQ.size):
        values = [vectors[name][point] for name in names]
        lines.append(f" {point}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def white(density):
    return np.full(FREQ.size, density)


def test_white_noise_in_band(tmp_path):
    # 1 uV/rtHz: 249 Hz in band plus (1e8 - 250)/128 folded
    power = inband_power(FREQ, white(1e-6))
    expected = 1e-12 * (249 + (1e8 - 250) / 128)
    assert power == pytest.approx(expected, rel=2e-3)


def test_double_density_gives_four_times_the_power():
    assert inband_power(FREQ, white(2e-6)) == pytest.approx(4 * inband_power(FREQ, white(1e-6)))


def test_flicker_counts_in_band_at_full_weight():
    # 1/f density in power: integral from 1 to 250 Hz is ln 250
    density = np.sqrt(1e-12 / FREQ)
    below = inband_power(FREQ, density, osr=1e30)
    assert below == pytest.approx(1e-12 * np.log(250), rel=2e-2)


def test_grid_that_misses_the_band_fails():
    with pytest.raises(NoiseError):
        inband_power(np.logspace(3, 8, 50), white(1e-6)[:50])


def test_device_totals_and_names():
    names = ["frequency", "onoise_spectrum",
             "onoise_n.xdut.xota.xmp1.nsg13_lv_pmos",
             "onoise_n.xdut.xota.xmp1.nsg13_lv_pmos_flicker",
             "onoise_n.xref.xr3.nr1", "onoise_n.xref.xr3.nr1_body thermal noise",
             "onoise_r.rip", "onoise_r.rip_thermal"]
    totals = device_totals(names)
    assert totals == ["onoise_n.xdut.xota.xmp1.nsg13_lv_pmos", "onoise_n.xref.xr3.nr1", "onoise_r.rip"]
    assert instance(totals[0]) == "xdut.xota.xmp1"
    assert instance(totals[2]) == "rip"
    assert [is_poly_resistor(name) for name in totals] == [False, True, False]


def test_phase_shares_and_gain(tmp_path):
    path = tmp_path / "phase2.raw"
    write_raw(path, {
        "frequency": FREQ,
        "onoise_spectrum": white(np.sqrt(5) * 1e-7),
        "onoise_n.xa.nsg13_lv_nmos": white(2e-7),
        "onoise_n.xa.nsg13_lv_nmos_flicker": white(2e-7),
        "onoise_n.xb.nr1": white(1e-7),
        "onoise_n.xb.nr1_body thermal noise": white(1e-7),
    })
    total, shares, poly = phase_noise(path, gain=2.0)
    assert total == pytest.approx(4 * inband_power(FREQ, white(np.sqrt(5) * 1e-7)))
    assert shares["xa"] == pytest.approx(4 * shares["xb"])
    assert poly == pytest.approx(shares["xb"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "phase1.raw"
    path.write_text("Title: test\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tfrequency\tfrequency\n"
                    "\t1\tonoise_spectrum\tvoltage-density\nValues:\n 0\t1.0\n\t2.0\n 1\tnan\n")
    with pytest.raises(NoiseError):
        read_raw(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        phase_noise(tmp_path / "none.raw", gain=1.0)
