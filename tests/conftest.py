"""Run folders and groups of the test workers"""

import pytest

from anvil_spread.checks import mapping, paths

# Modules whose module-scoped fixture runs many ngspice decks. Under `--dist loadgroup` each of them runs on one
# worker, so that its fixture runs once and not once on every worker that takes one of its tests.
GROUPED = ("test_references.py", "test_netlist_equivalence.py")


def pytest_collection_modifyitems(config, items):
    if not config.pluginmanager.hasplugin("xdist"):
        return
    for item in items:
        if item.path.name in GROUPED:
            item.add_marker(pytest.mark.xdist_group(item.path.stem))


@pytest.fixture(scope="session", autouse=True)
def worker_runs(tmp_path_factory):
    """Point the default run folders of the path and mapping checks into this worker's own temporary folder.
    The defaults lie under build/checks/runs, which every pytest worker and a running study would share."""
    folder = tmp_path_factory.mktemp("checks_runs")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(paths, "RUNS", folder)
        patch.setattr(mapping, "RUNS", folder)
        yield folder
