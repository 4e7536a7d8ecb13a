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
