import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import common  # noqa: E402
import tuning  # noqa: E402

# NOISE SHARES FROM NGSPICE'S VECTORS

def test_sources_leave_out_a_device_total_where_its_parts_are_listed():
    names = ["onoise.m.xbias.xn3.msky130_fd_pr__nfet_01v8", "onoise.m.xbias.xn3.msky130_fd_pr__nfet_01v8.id",
             "onoise.m.xbias.xn3.msky130_fd_pr__nfet_01v8.1overf", "onoise_r.xgm.xrg1",
             "onoise_r.xgm.xrg1_thermal", "onoise_r.xgm.xrg1_1overf", "onoise_r.xcp.xrp1"]
    assert tuning.sources(names) == sorted(["onoise.m.xbias.xn3.msky130_fd_pr__nfet_01v8.id",
                                            "onoise.m.xbias.xn3.msky130_fd_pr__nfet_01v8.1overf",
                                            "onoise_r.xgm.xrg1_thermal", "onoise_r.xgm.xrg1_1overf",
                                            "onoise_r.xcp.xrp1"])


def test_sources_keep_parts_of_names_that_sort_apart():
    # x1 sorts before x10, away from its own parts x1_thermal and x1_1overf
    names = ["onoise_r.xring.rsilent_x1", "onoise_r.xring.rsilent_x10", "onoise_r.xring.rsilent_x10_thermal",
             "onoise_r.xring.rsilent_x1_thermal", "onoise_r.xring.rsilent_x1_1overf", "onoise_r.xring.rsilent_x10_1overf"]
    assert tuning.sources(names) == sorted(names[2:])


def test_block_of_names_the_top_level_instance():
    assert tuning.block_of("onoise.m.xbias.xn3.msky130_fd_pr__nfet_01v8.id") == "bias"
    assert tuning.block_of("onoise_r.xgm.xrg1_thermal") == "gm"
    assert tuning.block_of("onoise.m.xidac.xu0.msky130_fd_pr__pfet_01v8.id") == "idac"
    assert tuning.block_of("onoise.m.xbb0.x0.msky130_fd_pr__nfet_01v8.id") is None


def spectra(bias, gm):
    return {"onoise.m.xbias.xbase.m.id": np.array([bias, bias / 2]),
            "onoise_r.xgm.xrg1_thermal": np.array([gm, gm]),
            "onoise.m.xbb0.x0.m.id": np.array([0.0, 0.0])}


@pytest.mark.parametrize("bias, gm", [(3e-12, 1e-12), (1e-12, 3e-12)])
def test_shares_add_powers_by_block_in_both_orders(bias, gm):
    freq = np.array([1e4, 1e6])
    total = np.sqrt(np.array([bias ** 2 + gm ** 2, bias ** 2 / 4 + gm ** 2]))
    power = tuning.shares(spectra(bias, gm), freq, total)
    assert power["bias"] == pytest.approx([bias ** 2, bias ** 2 / 4])
    assert power["gm"] == pytest.approx([gm ** 2, gm ** 2])
    assert power["idac"] == pytest.approx([0.0, 0.0])
    relative = tuning.relative(power, 100e-6)
    assert relative == pytest.approx(np.sqrt(power["bias"] + power["gm"]) / 100e-6)


@pytest.mark.parametrize("order", [(328, 512, 696), (696, 512, 328)])
def test_worst_code_in_both_orders(order):
    values = {328: 2.0e-8, 512: 3.5e-8, 696: 1.0e-8}
    assert tuning.worst_code({c: values[c] for c in order}) == (3.5e-8, 512)


@pytest.mark.parametrize("figures", [{}, {328: math.nan}])
def test_worst_code_refuses_empty_or_garbled(figures):
    with pytest.raises(tuning.BenchError):
        tuning.worst_code(figures)


def test_shares_refuse_a_total_the_devices_do_not_add_to():
    freq = np.array([1e4, 1e6])
    with pytest.raises(tuning.BenchError):
        tuning.shares(spectra(3e-12, 1e-12), freq, np.array([2e-12, 2e-12]))


@pytest.mark.parametrize("total", [np.array([1e-12]), np.array([1e-12, math.nan]), np.array([0.0, 1e-12])])
def test_shares_refuse_a_missing_or_garbled_total(total):
    with pytest.raises(tuning.BenchError):
        tuning.shares(spectra(3e-12, 1e-12), np.array([1e4, 1e6]), total)


def test_relative_refuses_a_current_that_is_not_positive():
    with pytest.raises(tuning.BenchError):
        tuning.relative({"bias": np.ones(2), "idac": np.ones(2), "gm": np.ones(2)}, 0.0)


def test_read_spectra_refuses_a_garbled_table(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum onoise.m.xbias.xn3.m.id\n 1e4 2e-12 oops\n")
    with pytest.raises(tuning.BenchError):
        tuning.read_spectra(path)
    with pytest.raises(tuning.BenchError):
        tuning.read_spectra(tmp_path / "missing.txt")


def test_a_part_that_reads_nan_is_taken_by_its_device_total():
    switch = "onoise.m.xring.x1.xsn3.msky130_fd_pr__nfet_01v8"
    spectra = {switch: np.array([3.0, 4.0]), switch + ".id": np.array([math.nan, math.nan]),
               switch + ".rd": np.array([2.0, 2.0]), "onoise.m.xbias.xn3.msky130_fd_pr__nfet_01v8.id": np.array([1.0, 1.0])}
    chosen, whole = tuning.usable_sources(spectra)
    assert whole == [switch]
    assert chosen == sorted([switch, "onoise.m.xbias.xn3.msky130_fd_pr__nfet_01v8.id"])


def test_a_nan_without_a_finite_total_is_left_for_the_caller():
    device = "onoise.m.xring.x1.xsn3.msky130_fd_pr__nfet_01v8"
    spectra = {device: np.array([math.nan, 1.0]), device + ".id": np.array([math.nan, 1.0])}
    chosen, whole = tuning.usable_sources(spectra)
    assert whole == [] and chosen == [device + ".id"]
    with pytest.raises(common.BenchError):
        tuning.shares(spectra, np.array([1e4, 1e6]), np.array([1.0, 1.0]))
