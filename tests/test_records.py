import json
import math

import numpy as np
import pytest

from rawiqmodulator import model, qam, records


def params(k, **changes):
    fields = dict(G=0.5 + 0.2j, e=0.0, phi=0.0, kI=k, kQ=k, dI=0.0, dQ=0.0, noise=0.0)
    fields.update(changes)
    return model.Parameters(**fields)


def test_point_beyond_the_fit_is_called_an_extrapolation():
    record = records.compression(params(0.5))
    lines = records.compression_lines(record)
    assert record["fit_v"] == model.FIT_AMPLITUDE
    assert not record["p1db_within_fit"]
    # |1 - (3/4) 0.5 A^2| = 10^(-1/20)
    assert record["p1db_v"] == pytest.approx(math.sqrt((1 - 10 ** (-1 / 20)) / 0.375), rel=1e-9)
    assert lines[-1] == ("input 1 dB compression point = 538.5 mV peak differential, beyond the fit to 300 mV, "
                         "so an extrapolation of the model and not a figure of the transistors")
    marked = [line for line in lines[:-1] if line.endswith("beyond the fit")]
    assert len(marked) == sum(amplitude > model.FIT_AMPLITUDE + 1e-9 for amplitude in record["amplitude_v"])
    assert "300 mV" in lines[29] and not lines[29].endswith("beyond the fit")
    assert lines[30].endswith("beyond the fit")


def test_point_within_the_fit_is_given():
    record = records.compression(params(2.0))
    assert record["p1db_within_fit"]
    assert records.compression_lines(record)[-1].endswith("269.3 mV peak differential, within the fit to 300 mV")


def test_point_of_a_complex_k_lies_where_the_gain_has_fallen_by_1_db():
    p = params(1.6 * np.exp(0.9j), e=0.02, phi=0.01, kQ=1.4 * np.exp(0.7j))
    point = records.compression_point(p)
    drop = model.ssb_gain_db(p, point) - model.ssb_gain_db(p, 1e-4)
    assert drop == pytest.approx(-1.0, abs=1e-6)
    assert model.ssb_gain_db(p, 0.99 * point) - model.ssb_gain_db(p, 1e-4) > -1


def test_model_without_compression_gives_no_point():
    for k in (0.0, -0.5, 1j):
        record = records.compression(params(k))
        assert record["p1db_v"] == math.inf
        assert not record["p1db_within_fit"]
        assert "gives no 1 dB compression point" in records.compression_lines(record)[-1]


# evm against drive

def test_evm_falls_with_level_while_noise_leads_and_rises_with_compression():
    p = params(2.0, noise=5e-9)
    record = records.evm_drive(p, peaks=(0.01, 0.03, 0.1, 0.3))
    evms = [point["evm_pct"] for point in record["points"]]
    assert evms[0] > evms[1] > evms[2] < evms[3]
    # noise alone: ten times the level, a tenth of the evm
    quiet = records.evm_drive(params(0.0, noise=5e-9), peaks=(0.01, 0.1))["points"]
    assert quiet[0]["evm_pct"] / quiet[1]["evm_pct"] == pytest.approx(10, rel=0.01)
    assert record["papr_db"] == pytest.approx(qam.peak_to_average_db(qam.qam16_record()), abs=1e-12)


def test_evm_drive_plays_no_level_beyond_the_fit():
    with pytest.raises(records.RecordError, match="beyond the fit"):
        records.evm_drive(params(1.0), peaks=(0.1, model.FIT_AMPLITUDE * 1.01))


def test_evm_drive_cli_writes_its_record(run_cli, tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params(2.0, noise=5e-9).to_json()))
    done = run_cli("rawiqmodulator.records", "evm-drive", str(path), "--run", "make evm-drive", "--out", str(tmp_path / "evm.json"), cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    record = json.loads((tmp_path / "evm.json").read_text())
    assert [point["peak_v"] for point in record["points"]] == list(records.QAM_PEAKS)
    assert record["run"] == "make evm-drive"
    assert done.stdout.splitlines()[0] == f"16-QAM record, peak over average power {record['papr_db']:.2f} dB"


def test_evm_drive_cli_refuses_a_garbled_record(run_cli, tmp_path):
    path = tmp_path / "params.json"
    record = params(2.0).to_json()
    record["kQ"] = "2.0"
    path.write_text(json.dumps(record))
    done = run_cli("rawiqmodulator.records", "evm-drive", str(path), "--run", "x", "--out", str(tmp_path / "evm.json"), cwd=tmp_path)
    assert done.returncode == 1
    assert "not a pair" in done.stderr
    assert not (tmp_path / "evm.json").exists()
