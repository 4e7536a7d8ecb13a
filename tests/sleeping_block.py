import os
import time
from pathlib import Path


def write_pid_and_sleep(block):
    folder = Path(block.folder)
    (folder / str(os.getpid())).write_text("")

    # A failing block waits for the other one, so that one is running when the run ends.
    if block.name == "failing":
        for _ in range(600):
            if len(list(folder.glob("[0-9]*"))) == 2:
                raise RuntimeError("block failed")
            time.sleep(0.1)
    time.sleep(600)
    return []


RC_DECK = """rc load on a pulse
v_vpwr vpwr 0 1.8
v_a a 0 pulse(0 1.8 0.5n 100p 100p 1n 4n)
r1 a y 1k
c1 y 0 1p
.end
"""


def two_runs(block):
    from oxdroop.bench import runner

    session = runner._session()
    runner._load(session, RC_DECK)
    for _ in range(2):
        session.tran(1e-11, 3e-9, None, ["y"], ("vpwr", 1.8), supply_tolerance=1e-4)
    return []
