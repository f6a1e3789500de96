import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import size_ota  # noqa: E402

MET = {
    "idd_ua": 200.0,
    "gain_db": 80.0,
    "gain_end_db": 65.0,
    "gbw_mhz": 4.6,
    "pm_deg": 70.0,
    "sr_vus": 2.8,
    "vos_abs_mv": 0.2,
    "gmid_cs": 16.0,
    "gmid_pair": 20.0,
}

LOOP_LOG = """
No. of Data Rows : 361
gain_db             =  8.364566e+01
idd_ua = 200.14
gain_db = 83.6457
gbw_mhz = 4.6332
pm_deg = 71.434
gain_lo_db = 64.545
gain_hi_db = 86.438
mirror_mhz = 18.963
"""


# cost

def test_known_point_cost():
    # 200 uA against 200 uA, 10000 um2 at 0.1 per 10000 um2, nothing violated: 1.0 + 0.1
    assert size_ota.cost(MET, 10000.0) == pytest.approx(1.1)


def test_cost_scales_with_power():
    # 260 uA: 1.3 + 0.05 for 5000 um2
    assert size_ota.cost(dict(MET, idd_ua=260.0), 5000.0) == pytest.approx(1.35)


def test_unmet_min_constraint_raises_cost():
    # gain 63 dB against 70: (70 - 63) / 70 = 0.1, weighted 10
    figures = dict(MET, gain_db=63.0)
    assert size_ota.cost(figures, 10000.0) == pytest.approx(1.1 + 1.0)
    assert size_ota.unmet(figures) == ["gain_db"]


def test_unmet_max_constraint_raises_cost():
    # 0.75 mV against 0.5 mV: 0.5, weighted 10
    figures = dict(MET, vos_abs_mv=0.75)
    assert size_ota.cost(figures, 10000.0) == pytest.approx(1.1 + 5.0)
    assert size_ota.unmet(figures) == ["vos_abs_mv"]


def test_violation_is_zero_only_when_met():
    assert size_ota.violation(70.0, "min", 70.0) == 0.0
    assert size_ota.violation(69.3, "min", 70.0) == pytest.approx(0.01)
    assert size_ota.violation(0.4, "max", 0.5) == 0.0
    assert size_ota.violation(0.6, "max", 0.5) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        size_ota.violation(1.0, "between", 0.5)


# reading ngspice output

def test_figures_are_read():
    figures = size_ota.read_figures(LOOP_LOG, size_ota.BENCH_FIGURES["loop10"])
    assert figures["gain_db"] == pytest.approx(83.6457)
    assert figures["pm_deg"] == pytest.approx(71.434)


@pytest.mark.parametrize("text", [
    None,
    "",
    LOOP_LOG.replace("pm_deg = 71.434", ""),
    LOOP_LOG.replace("pm_deg = 71.434", "pm_deg = nan"),
    LOOP_LOG.replace("pm_deg = 71.434", "pm_deg = 7l.434"),
    LOOP_LOG.replace("pm_deg = 71.434", "pm_deg ="),
    LOOP_LOG + "Error: measure  fu  (WHEN) : out of interval\n",
    LOOP_LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n",
    LOOP_LOG + "Error: &pm_deg: no such variable.\n",
])
def test_missing_or_garbled_output_is_an_error(text):
    with pytest.raises(size_ota.SimulationError):
        size_ota.read_figures(text, size_ota.BENCH_FIGURES["loop10"])


def test_failed_ngspice_run_is_an_error(tmp_path, monkeypatch):
    deck = tmp_path / "loop10.sp"
    deck.write_text("title\n.end\n")

    def crashed(*args, **kwargs):
        return subprocess.CompletedProcess(args, 1, stdout=LOOP_LOG, stderr="")

    def garbled(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, stdout="gain_db = 83.6\x00\x00", stderr="")

    for fake in (crashed, garbled):
        monkeypatch.setattr(size_ota.subprocess, "run", fake)
        with pytest.raises(size_ota.SimulationError):
            size_ota.simulate(deck, size_ota.BENCH_FIGURES["loop10"], tmp_path)


# worst of two, in both orders

def _runs(up, down, pm10, pm30, low, high, vos):
    return {
        "loop10": {"idd_ua": 200.0, "gain_db": 80.0, "gbw_mhz": 4.6, "pm_deg": pm10,
                   "gain_lo_db": low, "gain_hi_db": high, "mirror_mhz": 19.0},
        "loop30": {"pm_deg": pm30},
        "slew": {"sr_up_vus": up, "sr_dn_vus": down},
        "offset": {"vos_mv": vos, "gmid_cs": 16.0, "gmid_pair": 20.0},
    }


def test_worse_slew_rate_is_taken_in_both_orders():
    assert size_ota.combine(_runs(2.4, 3.1, 70, 60, 64, 86, 0.1))["sr_vus"] == 2.4
    assert size_ota.combine(_runs(3.1, 2.4, 70, 60, 64, 86, 0.1))["sr_vus"] == 2.4


def test_worse_phase_margin_is_taken_in_both_orders():
    assert size_ota.combine(_runs(2.8, 2.8, 71, 58, 64, 86, 0.1))["pm_deg"] == 58
    assert size_ota.combine(_runs(2.8, 2.8, 58, 71, 64, 86, 0.1))["pm_deg"] == 58


def test_worse_end_of_range_gain_is_taken_in_both_orders():
    assert size_ota.combine(_runs(2.8, 2.8, 70, 60, 61, 86, 0.1))["gain_end_db"] == 61
    assert size_ota.combine(_runs(2.8, 2.8, 70, 60, 86, 61, 0.1))["gain_end_db"] == 61


def test_offset_of_either_sign_counts():
    assert size_ota.combine(_runs(2.8, 2.8, 70, 60, 64, 86, -0.7))["vos_abs_mv"] == 0.7
    assert size_ota.combine(_runs(2.8, 2.8, 70, 60, 64, 86, 0.7))["vos_abs_mv"] == 0.7


# netlist

def test_sized_netlist_rewrites_sizes_and_fingers():
    sizes = dict(size_ota.START, pair_area_um2=100.0, pair_l_um=0.8, cs_w_um=123.0, load_units=7)
    text = size_ota.sized_ota(size_ota.OTA_CELL.read_text(), sizes)
    lines = {line.split()[0]: line for line in text.splitlines() if line.strip() and not line.startswith(("*", "."))}
    # the pair's 250 um a side, 4 units of 31.25 um in 4 fingers each
    assert " w=31.25u l=0.8u ng=4" in lines["xm2a"] and " w=31.25u l=0.8u ng=4" in lines["xm1d"]
    # the mirror's 200 um2 at 4 um, 2 units of 25 um a side
    assert " w=25u l=4u ng=3" in lines["xm3b"] and " w=25u l=4u ng=3" in lines["xm4a"]
    assert " w=123u " in lines["xm6"] and " ng=13" in lines["xm6"]
    assert " w=350u " in lines["xm7"] and " ng=35" in lines["xm7"]
    assert lines["xm5"] == "xm5 tail vbp vdda vdda sg13_hv_pmos w=50u l=1u ng=5"


def test_capacitor_and_resistor_sizes():
    # 6 pF at 1.5 fF/um2 is 63.25 um square; 1 kohm of rppd at 2 um is (1000 - 35.1) / 129.2 um long
    parts = size_ota.devices(dict(size_ota.START, cc_pf=6.0, rz_kohm=1.0))
    assert parts["xcc"]["w"] == pytest.approx(63.246, abs=1e-3)
    assert parts["xrz"]["l"] == pytest.approx(7.468, abs=1e-3)


def test_missing_instance_is_an_error():
    text = size_ota.OTA_CELL.read_text()
    with pytest.raises(ValueError):
        size_ota.sized_ota(text.replace("xm6 ", "xm9 "), size_ota.START)


def test_search_decks_carry_their_probes():
    decks = size_ota.bench_decks([Path("bias.sp"), Path("ota.sp")])
    assert set(decks) == set(size_ota.BENCH_FIGURES)
    assert ".param cload=10p" in decks["loop10"] and ".param cload=30p" in decks["loop30"]
    assert "echo mirror_mhz" in decks["loop10"] and "echo gmid_cs" in decks["offset"]
    assert all(".include ota.sp" in text and text.startswith("OTA ") for text in decks.values())
    # a deck runs in its evaluation's folder, so the benches' own includes are inlined
    includes = [line for text in decks.values() for line in text.splitlines() if ".include" in line]
    assert sorted(set(includes)) == [".include bias.sp", ".include ota.sp"]
    assert all("ibench 0 ibias" in text for text in decks.values())


def test_changed_bench_is_an_error():
    with pytest.raises(ValueError):
        size_ota._probed("save v(out)\n.endc\n", [("save v(out) v(ins)\n", "")], "offset.sp")


# search

def _bowl(job):
    index, sizes, _ = job
    score = sum(((sizes[name] - low) / (high - low) - 0.3) ** 2 for name, low, high, _ in size_ota.VARIABLES)
    return {"index": index, "sizes": sizes, "cost": score}


def _broken(job):
    if job[0] == 5:
        raise size_ota.SimulationError("eval 5: no value printed for pm_deg")
    return _bowl(job)


def test_search_is_repeatable_and_improves(tmp_path):
    quiet = lambda text: None
    first, history = size_ota.search(64, 7, 1, tmp_path, population=8, log=quiet, evaluator=_bowl)
    second, _ = size_ota.search(64, 7, 1, tmp_path, population=8, log=quiet, evaluator=_bowl)
    assert len(history) == 64
    assert first == second
    assert first["cost"] < min(outcome["cost"] for outcome in history[:8])


def test_failed_evaluation_stops_the_search(tmp_path):
    with pytest.raises(size_ota.SimulationError):
        size_ota.search(32, 7, 1, tmp_path, population=8, log=lambda text: None, evaluator=_broken)


def test_search_does_not_depend_on_workers_and_keeps_integers(tmp_path):
    quiet = lambda text: None
    one, history = size_ota.search(48, 3, 1, tmp_path, population=8, log=quiet, evaluator=_bowl)
    two, _ = size_ota.search(48, 3, 2, tmp_path, population=8, log=quiet, evaluator=_bowl)
    assert one == two
    assert [outcome["index"] for outcome in history] == list(range(48))
    assert all(isinstance(outcome["sizes"]["load_units"], int) for outcome in history)


def test_search_starts_from_the_given_point(tmp_path):
    _, history = size_ota.search(32, 3, 1, tmp_path, population=8, log=lambda text: None,
                                 start=size_ota.START, evaluator=_bowl)
    assert history[0]["sizes"] == pytest.approx(size_ota.START, rel=1e-12)
