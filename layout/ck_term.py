# Clock input pads, ESD clamps and termination ck_term
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from termination import draw_termination  # noqa: E402

out_path = globals().get("out") or os.path.join("build", "layout", "ck_term.gds")
draw_termination("ck_term", out_path, ctap_port=False)
