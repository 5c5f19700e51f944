from pathlib import Path

import pytest

from efidel import pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_of_a_list(tmp_path):
    path = write(tmp_path, "# comment\n\nbrief:x  not built yet\nchannel:exp/c/inv/A-Y   3.6 times the bound\n")
    assert pending.rows(path) == [("brief:x", "not built yet"), ("channel:exp/c/inv/A-Y", "3.6 times the bound")]


@pytest.mark.parametrize("key", ["efidel:reference", "efidel:reference:typ_1p20V_25C/plain", "efidel:arcs",
                                 "efidel:arcs:sg13g2_inv_2/typ_1p20V_25C/delay/A-Y/fall", "efidel:spec:channels",
                                 "efidel:spec:paths:typ_0p90V_25C", "brief:unseen-points", "brief:timed-paths",
                                 "brief:kit-median", "efidel:spec:channels_listed_exp",
                                 "efidel:spec:pulses_released_free", "efidel:spec:paths_worst",
                                 "efidel:spec:*", "efidel:*", "*:arcs:*", "efidel:spec:channels_*", "brief:*",
                                 "efidel-dense:reference"])
def test_an_accuracy_row_fails(tmp_path, key):
    with pytest.raises(pending.PendingError, match="accuracy"):
        pending.check(write(tmp_path, f"brief:x  not built\n{key}  some reason\n"))


@pytest.mark.parametrize("key", ["efidel:liberty:sg13g2_buf_8/typ_1p20V_25C/present", "efidel:referenced",
                                 "efidel:spec:channels-playback", "brief:timed-paths-report", "channel:exp/c/x/A-Y",
                                 "pulse:exp/c/x/A-Y/high", "miss:a-case", "efidel:arcsx", "efidel:liberty:*/present",
                                 "channel:*", "efidel:spec:channelsx", "efidel:spec:pathsx_worst"])
def test_other_rows_pass(tmp_path, key):
    assert pending.check(write(tmp_path, f"{key}  some reason\n")) == [(key, "some reason")]


@pytest.mark.parametrize("text", ["brief:x\n", "not-a-key  reason\n", "brief:  reason\n"])
def test_a_garbled_row_fails(tmp_path, text):
    with pytest.raises(pending.PendingError):
        pending.rows(write(tmp_path, text))


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError):
        pending.check(tmp_path / "missing")


def test_the_project_list_holds_no_accuracy_check():
    assert pending.check(Path(__file__).parent.parent / "signoff" / "pending")
