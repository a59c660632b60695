import shutil

import pytest


@pytest.fixture
def case_copy(tmp_path):
    """Copy a run folder of tests/cases and give its logs, kept there as
    .log.txt so that no committed file looks like simulator output, the names
    that the scripts read."""
    def copy(source):
        target = tmp_path / source.name
        if source.is_dir():
            shutil.copytree(source, target)
            for log in target.rglob("*.log.txt"):
                log.rename(log.with_name(log.name[:-len(".txt")]))
        return target
    return copy
