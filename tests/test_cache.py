# ---------------------------------------------------------------------------
# test_cache.py: job keys and stored results
# ---------------------------------------------------------------------------

import numpy
import pytest

from abrix.cache import Cache, job_key
from abrix.session import Result

DECK = "RC step\nr1 in out 1k\nc1 out 0 1p\n.control\ntran 1p 6n\n.endc\n.end\n"
VERSION = "ngspice-45"


@pytest.fixture
def included(tmp_path):
    models = tmp_path / "models.lib"
    netlist = tmp_path / "pad.sp"
    models.write_text(".lib tt\n.model nch nmos level=1\n.endl tt\n")
    netlist.write_text(".subckt pad a b\nr1 a b 1\n.ends pad\n")
    return [models, netlist]


def good_result():
    return Result(
        vectors={
            "time":    numpy.linspace(0.0, 6.0e-9, 7),
            "v(pad)":  numpy.array([0.0, 0.1, 0.5, 0.9, 1.2, 1.5, 1.65]),
            "i(vpad)": numpy.array([1.0e-3 + 2.0e-4j, -3.5e-6 + 0.0j]),
        },
        measures={"tpd_rise": 6.931422e-10, "tpd_fall": 6.930968e-10},
        log="> tran 1p 6n",
        points=7,
        peak_kb=35676,
    )


# ---------------------------------------------------------------------------
# Job key
# ---------------------------------------------------------------------------

def test_key_repeats_for_same_inputs(included):
    assert job_key(DECK, VERSION, included) == job_key(DECK, VERSION, included)


def test_key_follows_included_file_bytes(included):
    before = job_key(DECK, VERSION, included)
    included[1].write_text(".subckt pad a b\nr1 a b 2\n.ends pad\n")

    assert job_key(DECK, VERSION, included) != before


def test_key_follows_ngspice_version(included):
    assert job_key(DECK, "ngspice-44", included) != job_key(DECK, VERSION, included)


def test_key_follows_deck_text(included):
    changed = DECK.replace("tran 1p 6n", "tran 1p 7n")

    assert job_key(changed, VERSION, included) != job_key(DECK, VERSION, included)


# ---------------------------------------------------------------------------
# Store
# ---------------------------------------------------------------------------

def test_result_round_trips(tmp_path):
    cache = Cache(tmp_path)
    stored = good_result()
    cache.put("key", stored)
    found = cache.get("key")

    assert found.ok
    assert found.measures == stored.measures
    assert found.vectors.keys() == stored.vectors.keys()
    for name, values in stored.vectors.items():
        assert found.vectors[name].dtype == values.dtype
        numpy.testing.assert_array_equal(found.vectors[name], values)


def test_missing_key_is_none(tmp_path):
    assert Cache(tmp_path).get("absent") is None


def test_failed_result_not_stored(tmp_path):
    cache = Cache(tmp_path)
    failed = good_result()
    failed.error = "measure tpd_rise printed no value"
    cache.put("key", failed)

    assert cache.get("key") is None
    assert list(tmp_path.iterdir()) == []


def garble_bytes(path):
    path.write_bytes(b"not an npz archive\n")


def garble_truncate(path):
    path.write_bytes(path.read_bytes()[:40])


def garble_drop_meta(path):
    numpy.savez_compressed(path, **{"v:time": numpy.zeros(3)})


@pytest.mark.parametrize("garble", [garble_bytes, garble_truncate, garble_drop_meta])
def test_garbled_file_raises(tmp_path, garble):
    cache = Cache(tmp_path)
    cache.put("key", good_result())
    garble(cache.path("key"))

    # a damaged entry must stop the run rather than pass for an empty result
    with pytest.raises(Exception):
        cache.get("key")
