import pytest

from goorc import signed, window

from test_window import DETECT_TOLERANCE, FOLLOWING_TOLERANCE, RESIDUE_TOLERANCE, ROOT

# figures that the sign-off of a kit on its schematic makes, against goorc window's study from make test
SIGNED_KITS = ("sg13g2",)


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("kit", SIGNED_KITS)
def test_detection_with_the_following_load_against_the_sign_off(kit, corner):
    rows = signed.values(kit, ROOT)
    measured = {"detect": signed.picked(rows, "detect", corner, min), "offset": signed.picked(rows, "offset", corner, min)}
    predicted = signed.prediction(kit, ROOT)["corners"][corner]["regeneration"]
    assert not window.misses(predicted, measured, {"detect": FOLLOWING_TOLERANCE, "offset": FOLLOWING_TOLERANCE})


@pytest.mark.parametrize("kit", SIGNED_KITS)
def test_detection_against_the_sign_off_at_tt(kit):
    rows = signed.values(kit, ROOT)
    measured = {"detect": signed.picked(rows, "detect", "tt", min), "offset": signed.picked(rows, "offset", "tt", min)}
    predicted = signed.prediction(kit, ROOT)["corners"]["tt"]
    assert not window.misses(predicted, measured, {"detect": DETECT_TOLERANCE, "offset": DETECT_TOLERANCE})


@pytest.mark.parametrize("kit", SIGNED_KITS)
def test_residue_against_the_sign_off_at_tt(kit):
    measured = signed.picked(signed.values(kit, ROOT), "reject_template_mc", "tt", max)
    predicted = signed.prediction(kit, ROOT)["corners"]["tt"]
    assert not window.misses(predicted, {"residue": measured}, {"residue": RESIDUE_TOLERANCE})
