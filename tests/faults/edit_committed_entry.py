# deliberate test bug: raises one committed Liberty entry by 2%, so that the rebuilt check,
# which holds committed entries to 1% of the ones just built, must fail on this copy
import re
import sys
from pathlib import Path

path = Path(sys.argv[1] if len(sys.argv) > 1 else "lib/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_4.lib")
text = path.read_text()
match = re.search(r"cell_rise \(\"del_[0-9_]+\"\) \{.*?values\(\"([-0-9.]+)", text, re.DOTALL)
if not match:
    sys.exit("no cell_rise values in %s" % path)
value = float(match.group(1))
text = text[:match.start(1)] + "%.7f" % (value * 1.02) + text[match.end(1):]
path.write_text(text)
print("%s: first cell_rise entry %.7f -> %.7f" % (path, value, value * 1.02))
