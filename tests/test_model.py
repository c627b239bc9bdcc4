# ----------------------------------------------------------------------------
# test_model.py    Parameter file, tank and runs of the model
# ----------------------------------------------------------------------------

import math
import os
import subprocess

import numpy as np
import pytest

from bobsled.model import (PARAMETERS, ModelError, fit_detector, held_rise, read_params,
                           run_model, tank_figures, write_params)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ----------------------------------------------------------------------------
# A complete parameter set
# ----------------------------------------------------------------------------

GOOD = {
    "unit_current": 4.8e-3, "unit_current_half": 5.6e-3, "pulse_delay": 0.5e-9, "pulse_width": 90e-12,
    "pulse_rise": 22e-12, "pulse_fall": 70e-12, "p_share": 0.5, "split_edge": 25e-12,
    "tank_f0": 6.5e9, "tank_rp": 150.0, "tank_qu": 25.0,
    "held_f0": 6.7e9, "held_rp": 100.0, "held_qu": 17.0,
    "load_ohm": 100.0, "outn_held": 0.0,
    "det_vdet0": 0.2, "det_nut": 0.04, "det_duty": 0.1, "det_settle": 0.5, "det_window": 1.8e-9,
    "cmp_offset": 0.0, "cmp_noise": 0.0,
}


def params_file(folder, values=GOOD, name="good.params"):
    path = os.path.join(folder, name)
    write_params(path, values, "test")
    return path


TANK_BENCH = """
`timescale 1ps/1fs
module tank_bench;
  logic clk = 0, data = 1, test_en = 0, cmp_clk = 0;
  logic [3:0] amp = 4'b0001;
  integer vth_uv = 0;
  logic cmp_out;
  integer v_out_uv;
  bobsled_tx_model dut (.*);
  initial begin
    #1000 clk = 1;
    #1500;
    repeat (3000) begin
      $display("ring %.9e", dut.v_out);
      #1;
    end
    $finish;
  end
endmodule
"""

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------


def test_params_round_trip(tmp_path):
    assert read_params(params_file(tmp_path)) == GOOD


def test_missing_params_file_fails(tmp_path):
    with pytest.raises(ModelError):
        read_params(os.path.join(tmp_path, "none.params"))


@pytest.mark.parametrize("line", ["tank_f0 six", "tank_f0", "tank_q 10", "tank_f0 nan",
                                  "tank_f0 6e9 7e9"])
def test_garbled_params_fail(tmp_path, line):
    path = params_file(tmp_path)
    with open(path) as handle:
        text = handle.read()
    text = "\n".join(line if row.startswith("tank_f0") else row for row in text.splitlines())
    with open(path, "w") as handle:
        handle.write(text + "\n")
    with pytest.raises(ModelError):
        read_params(path)


def test_short_params_fail(tmp_path):
    values = dict(GOOD)
    del values["cmp_noise"]
    with pytest.raises(ModelError):
        write_params(os.path.join(tmp_path, "short.params"), values, "test")
    path = os.path.join(tmp_path, "short.params")
    with open(path, "w") as handle:
        handle.write("\n".join(f"{name} {values[name]}" for name in values) + "\n")
    with pytest.raises(ModelError):
        read_params(path)


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------


def test_model_run_gives_figures(tmp_path):
    figures = run_model(ROOT, str(tmp_path), params_file(tmp_path))
    assert figures["peak_uv"] > 0
    assert figures["vpp_uv"] > figures["peak_uv"]


def test_minus_6_db_ring_follows_the_four_unit_current(tmp_path):
    figures = run_model(ROOT, str(tmp_path), params_file(tmp_path))
    expected = 4 * GOOD["unit_current_half"] / (8 * GOOD["unit_current"])
    assert figures["peak_m6_uv"] / figures["peak_uv"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("line", ["", "tank_f0 six\n", "tank_f0 6e9\ntank_f0 6e9\n", "surplus 1\n"])
def test_model_reader_rejects_bad_file(tmp_path, line):
    path = os.path.join(tmp_path, "bad.params")
    text = "".join(f"{name} {GOOD[name]}\n" for name in PARAMETERS if name != "tank_f0") + line
    with open(path, "w") as handle:
        handle.write(text)
    with pytest.raises(ModelError, match="vvp failed"):
        run_model(ROOT, str(tmp_path), path)


def test_model_run_fails_without_params_file(tmp_path):
    with pytest.raises(ModelError, match="vvp failed"):
        run_model(ROOT, str(tmp_path), os.path.join(tmp_path, "none.params"))


def test_model_run_fails_without_vvp(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="vvp|iverilog"):
        run_model(ROOT, str(tmp_path), params_file(tmp_path))


def test_model_run_fails_when_vvp_fails(tmp_path, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    real_iverilog = subprocess.run(["which", "iverilog"], capture_output=True, text=True).stdout.strip()
    (fake / "iverilog").symlink_to(real_iverilog)
    (fake / "vvp").write_text("#!/bin/sh\necho 'peak_uv = 1'\necho 'vpp_uv = 2'\nexit 3\n")
    (fake / "vvp").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:/usr/bin:/bin")
    with pytest.raises(ModelError, match="vvp failed"):
        run_model(ROOT, str(tmp_path), params_file(tmp_path))


# ----------------------------------------------------------------------------
# Tank discretisation
# ----------------------------------------------------------------------------


def test_tank_gives_f0_and_q_back(tmp_path):
    values = dict(GOOD, tank_f0=6.5e9, tank_rp=150.0, tank_qu=25.0, load_ohm=100.0)
    params = params_file(tmp_path, values)
    bench = tmp_path / "tank_bench.sv"
    bench.write_text(TANK_BENCH)
    binary = str(tmp_path / "tank.vvp")
    subprocess.run(["iverilog", "-g2012", "-s", "tank_bench", "-o", binary,
                    os.path.join(ROOT, "model", "bobsled_tx.sv"), str(bench)], check=True)
    result = subprocess.run(["vvp", "-n", binary, f"+params={params}"],
                            capture_output=True, text=True, check=True)
    ring = np.array([float(line.split()[1]) for line in result.stdout.splitlines()
                     if line.startswith("ring ")])
    assert ring.size == 3000

    # free decay of the ring after the pulse: frequency from the zero
    # crossings, decay rate from the peaks
    time = np.arange(ring.size) * 1e-12
    sign = np.signbit(ring)
    index = np.nonzero(sign[1:] != sign[:-1])[0]
    zeros = time[index] + ring[index] / (ring[index] - ring[index + 1]) * 1e-12
    damped = (len(zeros) - 1) / (2.0 * (zeros[-1] - zeros[0]))
    peaks = [np.max(np.abs(ring[a:b])) for a, b in zip(index[:-1], index[1:])]
    centres = (zeros[:-1] + zeros[1:]) / 2.0
    alpha = -np.polyfit(centres, np.log(peaks), 1)[0]

    w0 = math.hypot(2 * math.pi * damped, alpha)
    loaded = 150.0 * 100.0 / 250.0
    assert w0 / (2 * math.pi) == pytest.approx(6.5e9, rel=0.01)
    assert w0 / (2 * alpha) == pytest.approx(25.0 * loaded / 150.0, rel=0.01)


# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------


def parallel_rlc(frequency, f0, rp, q, load):
    w, w0 = 2 * np.pi * frequency, 2 * np.pi * f0
    capacitance = q / (w0 * rp)
    inductance = 1.0 / (w0 ** 2 * capacitance)
    return 1.0 / (1.0 / rp + 1j * w * capacitance + 1.0 / (1j * w * inductance) + 1.0 / load)


def test_tank_figures_of_known_rlc():
    frequency = np.linspace(4e9, 10e9, 1201)
    f0, rp, q = tank_figures(frequency, parallel_rlc(frequency, 6.3e9, 127.0, 21.5, 100.0), 0.0)
    assert f0 == pytest.approx(6.3e9, rel=1e-4)
    assert rp == pytest.approx(127.0, rel=1e-3)
    assert q == pytest.approx(21.5, rel=1e-2)


def test_tank_figures_fail_without_resonance():
    frequency = np.linspace(4e9, 10e9, 1201)
    with pytest.raises(ModelError):
        tank_figures(frequency, parallel_rlc(frequency, 12e9, 127.0, 21.5, 100.0), 0.0)


def test_detector_fit_recovers_known_curve():
    amplitudes = np.array([0.04, 0.08, 0.12, 0.16])
    rises = held_rise(amplitudes, 0.045, 0.12)
    nut, duty, worst = fit_detector(amplitudes, rises)
    assert nut == pytest.approx(0.045, rel=0.02)
    assert duty == pytest.approx(0.12, rel=0.05)
    assert worst < 0.1e-3


def test_detector_fit_fails_on_falling_level():
    with pytest.raises(ModelError):
        fit_detector([0.04, 0.08, 0.12, 0.16], [2e-3, -1e-3, 5e-3, 8e-3])
