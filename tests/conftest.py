"""Every test runs with a store of finished simulator runs of its own (model/simcache.py), so
that no test reads a run that another test, or a bench, stored."""
import pytest


@pytest.fixture(autouse=True)
def own_sim_store(tmp_path_factory, monkeypatch):
    monkeypatch.setenv("MULVANE_SIM_CACHE", str(tmp_path_factory.mktemp("simstore")))
