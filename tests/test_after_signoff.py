import json

import pytest

from goorc import DesignError, kits, signed

from test_window import KITS, ROOT, detection, signoff_sim

# the extracted block keeps the schematic's detection within 15% at every corner
EXTRACTION_TOLERANCE = 0.15

# corners whose schematic detection make test has simulated and written to build/KIT/window-figures.json
RECORDED = ("tt", "ss")


def schematic_detection(kit, corner):
    """The schematic's aligned detection at a corner, as make test recorded it or else from one signoff sim run."""
    if corner in RECORDED:
        path = ROOT / "build" / kit / "window-figures.json"
        if not path.is_file():
            raise DesignError(f"{path} is missing; make test writes it")
        key = f"following_detect_{corner}_simulated"
        figures = json.loads(path.read_text())
        if key not in figures:
            raise DesignError(f"{path} has no {key}")
        return figures[key]
    return detection(signoff_sim(kit, "detect", corner=corner), corner)["detect"]


@pytest.mark.parametrize("kit, corner", [(kit, corner["name"]) for kit in KITS for corner in kits.open(kit, ROOT).corners])
def test_extracted_detection_keeps_the_schematic_detection(kit, corner):
    extracted = signed.detections(signed.values(kit, ROOT), "layout")
    assert not signed.losses({corner: extracted[corner]}, {corner: schematic_detection(kit, corner)}, EXTRACTION_TOLERANCE)
