# ----------------------------------------------------------------------------
# fake_ngspice.py : stands in for ngspice -b in the progress tests
# ----------------------------------------------------------------------------
import os
import sys
import time

# progress reports as ngspice writes them, carriage return and no newline
TIMES = (0.5e-9, 1.0e-9, 1.75e-9, 2.2e-9, 3.5e-9)

mode = os.environ.get("FAKE_NGSPICE", "normal")
deck = sys.argv[-1]
print("Circuit: fake", flush=True)
if mode == "hang":
    time.sleep(30)
for when in TIMES:
    sys.stdout.write(f" Reference value :  {when:.5e}\r")
    sys.stdout.flush()
    time.sleep(0.05)
print()
print("tpd = 7.1e-12")
if mode != "cut":
    print("nairn_run_complete")
print("note on stderr", file=sys.stderr)
