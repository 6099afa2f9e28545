import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import spicerun  # noqa: E402


def test_workers_follow_the_machine():
    quiet = {}
    assert spicerun.workers(20, quiet, cores=8, busy=0.5) == 2
    assert spicerun.workers(20, quiet, cores=8, busy=7.2) == 1
    assert spicerun.workers(20, quiet, cores=8, busy=6.0) == 2

    # a two-core machine running the sign-off has no core to spare, an idle one has
    assert spicerun.workers(20, quiet, cores=2, busy=1.0) == 1
    assert spicerun.workers(20, quiet, cores=2, busy=0.0) == 2
    assert spicerun.workers(20, quiet, cores=1, busy=0.0) == 1

    # one run never takes two processes
    assert spicerun.workers(1, quiet, cores=8, busy=0.0) == 1
    assert spicerun.workers(0, quiet, cores=8, busy=0.0) == 1


def test_workers_override():
    assert spicerun.workers(20, {"CAPVANE_JOBS": "1"}, cores=8, busy=0.0) == 1
    assert spicerun.workers(20, {"CAPVANE_JOBS": "3"}, cores=2, busy=2.0) == 3
    assert spicerun.workers(2, {"CAPVANE_JOBS": "4"}, cores=8, busy=0.0) == 2
    assert spicerun.workers(20, {"CAPVANE_JOBS": ""}, cores=8, busy=7.5) == 1
    for garbled in ("two", "0", "-1", "1.5", "2x"):
        with pytest.raises(spicerun.SimulationError):
            spicerun.workers(20, {"CAPVANE_JOBS": garbled}, cores=8, busy=0.0)


def test_workers_read_this_machine():
    count = spicerun.workers(20, {})
    assert count in (1, 2)
    assert spicerun.machine_load() >= 0


def test_side_by_side_keeps_the_order(monkeypatch):
    monkeypatch.setenv("CAPVANE_JOBS", "2")
    assert spicerun.side_by_side(lambda value: value * value, [3, 1, 2]) == [9, 1, 4]


def test_klu_for_transients_only():
    transient = "title\nR1 a 0 1k\n.control\ntran 1p 1n uic\n.endc\n.end\n"
    chosen = spicerun.solver(transient)
    assert chosen.splitlines()[:2] == ["title", spicerun.KLU]
    assert chosen.count(spicerun.KLU) == 1
    assert spicerun.solver("title\n.tran 1p 1n\n.end\n").count(spicerun.KLU) == 1

    # noise and pole-zero keep Sparse, even beside a transient, and so do decks without a transient
    for deck in ("title\n.control\ntran 1p 1n\nnoise v(out) vin dec 10 1 1g\n.endc\n.end\n",
                 "title\n.pz in 0 out 0 vol pz\n.tran 1p 1n\n.end\n",
                 "title\n.control\nop\nac dec 40 1e5 1e11\n.endc\n.end\n",
                 "title\n.control\ndc Vsweep 0 1 0.1\n.endc\n.end\n",
                 "title\nXtran1 a b cell\n.control\nop\n.endc\n.end\n"):
        assert spicerun.KLU not in spicerun.solver(deck)
