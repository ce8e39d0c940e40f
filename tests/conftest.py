"""Known-answer raw files"""
import pytest

from cases import make_cases


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    # write the waveforms for each run, since the project commits none
    folder = tmp_path_factory.mktemp("cases")
    make_cases.main(folder)
    return folder
