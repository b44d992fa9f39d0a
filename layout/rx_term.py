# Data input pads, ESD clamps and termination rx_term, drawn as ck_term with ctap as a port
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from termination import draw_termination  # noqa: E402

out_path = globals().get("out") or os.path.join("build", "layout", "rx_term.gds")
draw_termination("rx_term", out_path, ctap_port=True)
