import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("watch", Path(__file__).resolve().parents[1] / "benches" / "watch.py")
watch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(watch)


def test_progress_reads_the_last_reference_value(tmp_path):
    (tmp_path / "wake").mkdir()
    (tmp_path / "wake" / "wake.sp").write_text("* deck\n.control\ntran 2.000e-12 1.280e-07 0 2.000e-12\n.endc\n")
    (tmp_path / "wake" / "wake.log").write_text("Reference value :  1.0e-08\r Reference value :  4.25e-08\r")
    (tmp_path / "settled.sp").write_text("* deck\n.control\n  tran 2p 200n\n.endc\n")
    (tmp_path / "settled.log").write_text("Circuit: deck\n")
    (tmp_path / "ac.sp").write_text("* deck\n.control\nac lin 1 5e9 5e9\n.endc\n")
    (tmp_path / "ac.log").write_text("")
    cpu = {"wake.sp": None, "settled.sp": 61.0}
    found = {name: rest for name, *rest in watch.progress(tmp_path, cpu=lambda deck: cpu[deck.name])}
    assert set(found) == {"wake", "settled"}
    assert found["wake"][:2] == pytest.approx([4.25e-8, 1.28e-7])
    assert found["settled"][0] is None
    assert found["settled"][1:] == pytest.approx([2e-7, 61.0])


def test_describe_without_reference_values():
    assert watch.describe("wake", 4.25e-8, 1.28e-7, None) == "wake 42 of 128 ns"
    assert watch.describe("settled", None, 2e-7, 61.4) == "settled running, 61 CPU-s"
    assert watch.describe("settled", None, 2e-7, None) == "settled ended"


def test_ngspice_cpu_finds_no_process_for_a_deck_that_is_not_running(tmp_path):
    assert watch.ngspice_cpu(tmp_path / "nothing.sp") is None
