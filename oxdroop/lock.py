import fcntl
import json
import os
import sys
import time
from contextlib import contextmanager

READS = 10  # of a holder's record, which it may be writing at that moment
READ_PAUSE = 0.05  # seconds


class Busy(Exception):
    pass


def describe(record):
    return f"process {record['pid']} ({record['command']}, started {record['started']})"


def parsed(text):
    try:
        record = json.loads(text)
    except json.JSONDecodeError:
        return None
    if not isinstance(record, dict) or not {"pid", "command", "started"} <= set(record):
        return None
    return record


def holder(handle):
    for _ in range(READS):
        handle.seek(0)
        record = parsed(handle.read())
        if record is not None:
            return describe(record)
        time.sleep(READ_PAUSE)
    return "another process"


@contextmanager
def held(path, folder, command, log=None):
    """An exclusive lock on a build folder for this process's lifetime, in a file beside the folder.

    The kernel drops the lock when its holder ends, so a record left in the file names a process that ended
    without emptying it. The file is emptied and never removed, so that two processes cannot lock two files of
    one name."""
    path.parent.mkdir(parents=True, exist_ok=True)
    handle = os.fdopen(os.open(path, os.O_RDWR | os.O_CREAT, 0o644), "r+")
    try:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise Busy(f"{folder} is in use by {holder(handle)}; nothing was removed") from None

        handle.seek(0)
        left = handle.read()
        if left.strip():
            record = parsed(left)
            ended = describe(record) if record else f"a process whose record reads {left.strip()[:80]!r}"
            print(f"{folder}: took over the lock of {ended}, which has ended", file=log or sys.stderr, flush=True)
        handle.seek(0)
        handle.truncate()
        handle.write(json.dumps({"pid": os.getpid(), "command": command,
                                 "started": time.strftime("%Y-%m-%d %H:%M:%S UTC", time.gmtime())}))
        handle.flush()
        try:
            yield
        finally:
            handle.seek(0)
            handle.truncate()
            handle.flush()
    finally:
        handle.close()
