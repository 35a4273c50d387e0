"""Writes listing_expand.txt and listing_logical.txt, the test inputs of
mbar.measure.devices_from_listing, from ngspice's own listings of listing.sp and
listing_flat.sp. Generated, not hand-written: rerun after a change of ngspice or kit.

    python3 tests/cases/make_listing.py

Lines are cut at 160 characters (the kit's .model cards run to thousands), which keeps
every instance line's name, nodes and model whole.
"""

import os
import subprocess
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
CUT = 160


def listing(deck, mode):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    text = (HERE / deck).read_text()
    text = text.replace(".lib corner", f".lib {pdk}/models/corner")
    with tempfile.TemporaryDirectory() as tmp:
        (Path(tmp) / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\n"
            f"osdi {pdk}/osdi/psp103.osdi\nosdi {pdk}/osdi/r3_cmc.osdi\n")
        body = text.replace(".end\n", f".control\nlisting {mode} > out.txt\nquit\n.endc\n.end\n")
        (Path(tmp) / "deck.sp").write_text(body)
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp, check=True,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        out = (Path(tmp) / "out.txt").read_text(errors="replace")
    return "".join(line[:CUT].rstrip() + "\n" for line in out.splitlines())


def main():
    (HERE / "listing_expand.txt").write_text(listing("listing.sp", "expand"))
    (HERE / "listing_logical.txt").write_text(listing("listing_flat.sp", "logical"))


if __name__ == "__main__":
    main()
