import pytest

from pecan import devices, limits
from pecan.limits import LimitsError

CORNER = '[[corner]]\nname = "tt_27"\nprocess = "tt"\ntemp = 27\nvdd = 1.2\n'


def test_corners_of_specification():
    corners = limits.corners()
    assert list(corners) == ["tt_27", "ss_m40", "ss_125", "ff_m40", "ff_125", "sf_m40", "fs_125"]
    assert corners["sf_m40"] == ("sf", -40.0, 1.2)
    assert corners["fs_125"] == ("fs", 125.0, 1.2)


def test_one_reader_of_corners():
    assert devices.corners is limits.corners


def test_complete_corner_read(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(CORNER)
    assert limits.corners(path) == {"tt_27": ("tt", 27.0, 1.2)}


GARBLED = {
    "toml": '[[corner]\nname = "tt_27"\n',
    "no_corner": '[[spec]]\nname = "hold_snm"\n',
    "no_vdd": '[[corner]]\nname = "tt_27"\nprocess = "tt"\ntemp = 27\n',
    "text_temp": '[[corner]]\nname = "tt_27"\nprocess = "tt"\ntemp = "27"\nvdd = 1.2\n',
    "flag_vdd": '[[corner]]\nname = "tt_27"\nprocess = "tt"\ntemp = 27\nvdd = true\n',
    "number_name": '[[corner]]\nname = 27\nprocess = "tt"\ntemp = 27\nvdd = 1.2\n',
    "not_utf8": b'[[corner]]\nname = "\xff"\n',
}


@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_corners_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_bytes(text if isinstance(text, bytes) else text.encode())
    with pytest.raises(LimitsError):
        limits.corners(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LimitsError, match="cannot read"):
        limits.corners(tmp_path / "absent.toml")


def test_goal_and_sense(tmp_path):
    document = {"goal": [{"figure": "swing_to_offset", "min": 2}],
                "spec": [{"name": "read_access", "figure": "read.access_ns", "max": 4.0}]}
    assert limits.goal(document, "swing_to_offset", "x") == 2.0
    assert limits.sense(limits.spec(document, "read_access", "x"), "read_access", "x") == ("max", 4.0)
    with pytest.raises(LimitsError, match="one goal"):
        limits.goal({"goal": [{"figure": "swing_to_offset", "max": 2}]}, "swing_to_offset", "x")
    with pytest.raises(LimitsError, match="one row"):
        limits.spec({"spec": [document["spec"][0]] * 2}, "read_access", "x")
