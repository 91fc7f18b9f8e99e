"""Write the SITE LEF and the OpenROAD tracks file from the row template."""
import sys
from pathlib import Path

from tech import template as t


def um(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def site_lef():
    return "\n".join([
        "# Written by tech/gen_tech.py from the row template. Do not edit.",
        "VERSION 5.8 ;", "",
        "SITE eddy_site",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {um(t.SITE)} BY {um(t.HEIGHT)} ;",
        "END eddy_site", "",
        "END LIBRARY", ""])


def tracks():
    lines = ["# Written by tech/gen_tech.py from the row template. Do not edit."]
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        lines.append(f"make_tracks {layer} -x_offset 0 -x_pitch {um(t.M2_PITCH)} -y_offset 0 -y_pitch {um(t.M1_PITCH)}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    (folder / "eddy_site.lef").write_text(site_lef())
    (folder / "tracks.tcl").write_text(tracks())
