import pytest

from studies import mim_mismatch


def log(values):
    return "\n".join(f"capacitance_{index} = {value}" for index, value in enumerate(values))


def test_spread_of_known_values():
    mean, sigma = mim_mismatch.spread(log([9e-15, 11e-15]), 2)
    assert mean == pytest.approx(10e-15)
    assert sigma == pytest.approx(0.1414213562)


def test_missing_value_fails():
    with pytest.raises(mim_mismatch.StudyError, match="missing"):
        mim_mismatch.spread(log([9e-15]), 2)


def test_garbled_value_fails():
    with pytest.raises(mim_mismatch.StudyError, match="unreadable"):
        mim_mismatch.spread("capacitance_0 = 9e-15(\ncapacitance_1 = 1e-14", 2)


def test_negative_value_fails():
    with pytest.raises(mim_mismatch.StudyError, match="positive"):
        mim_mismatch.spread(log([9e-15, -1e-14]), 2)


@pytest.mark.kit
def test_small_run_matches_the_model(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["mim_mismatch", "--count", "400", "--folder", str(tmp_path)])
    mim_mismatch.main()
    mean, sigma = mim_mismatch.spread((tmp_path / "mim_mismatch.log").read_text(), 400)

    # kit model: 2 fF/um2 over (2 + 0.15) um squared, and 0.0047 / 2.15 for one unit
    assert mean == pytest.approx(9.245e-15, rel=0.002)
    assert 0.0016 < sigma < 0.0029
