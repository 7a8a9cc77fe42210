import pytest

from pa60 import trim_records

LOG = """trim_code = {code}
rejected = 0
pinned = {pinned}
readings = {readings}
reading_ma = 34.1777
iq_untrimmed_ma = {untrimmed}
iq_trimmed_ma = {trimmed}
iq_drift_pct = 18.272
"""


def write(folder, index, **values):
    sample = folder / "spec" / "trim" / f"tt_temp_27_vdd_1.2_sample_{index}"
    sample.mkdir(parents=True)
    (sample / "command.log").write_text(LOG.format(**values))


def test_summary_of_two_samples_in_either_order(tmp_path):
    for order in ([0, 1], [1, 0]):
        folder = tmp_path / f"order{order[0]}"
        values = [dict(code=21, pinned=0, readings=6, untrimmed=30.0, trimmed=34.2),
                  dict(code=9, pinned=1, readings=10, untrimmed=34.0, trimmed=33.8)]
        for index in order:
            write(folder, index + 1, **values[index])
        found = trim_records.summary(trim_records.corner_samples(folder))
        assert found["samples"] == 2 and found["pinned"] == 1 and found["rejected"] == 0
        assert found["trimmed_ma"] == (33.8, 34.2)
        assert found["codes"] == (9, 21)
        assert found["untrimmed_ma"] == (30.0, 34.0)
        assert found["pairs"] == {3: 1, 5: 1}
        assert found["untrimmed_sigma_pct"] == pytest.approx(100 * 2.828427 / 32.0, rel=1e-5)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(trim_records.RecordError):
        trim_records.corner_samples(tmp_path)


def test_garbled_or_missing_value_fails():
    with pytest.raises(trim_records.RecordError):
        trim_records.read_sample(LOG.format(code=21, pinned=0, readings=6, untrimmed="nan?", trimmed=34.2))
    with pytest.raises(trim_records.RecordError):
        trim_records.read_sample("trim_code = 21\n")
