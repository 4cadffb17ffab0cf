# Picture of the routed controller
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
from pictures import picture  # noqa: E402

GDS = "build/logic_flow/results/sky130hd/test_controller/base/6_final.gds"
PNG = "doc/controller_routed.png"

# layers drawn, lowest first, with fill colour and stipple
STYLE = [
    ((64, 20), 0x9090c0, 1), ((65, 20), 0x00c000, 0), ((66, 20), 0xff0000, 0), ((67, 20), 0xc080ff, 0),
    ((68, 20), 0x4060ff, 0), ((69, 20), 0xff60ff, 0), ((70, 20), 0x00c0c0, 0), ((71, 20), 0xa0a000, 1),
    ((72, 20), 0xffa040, 1),
]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else GDS
    if not os.path.exists(gds):
        print("controller_picture: no %s, run scripts/logic_flow.py first" % gds)
        sys.exit(1)
    picture(gds, PNG, width=700, style=STYLE, margin=1.0)
    print("controller_picture: wrote %s (%d kB)" % (PNG, os.path.getsize(PNG) // 1024))


if __name__ == "__main__":
    main()
