import hashlib
import json
import os
import tempfile
from pathlib import Path
from typing import NoReturn


class CacheError(Exception):
    pass


# MODEL FILES

def _directives(path: Path):
    text = path.read_bytes().decode("latin-1")
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if words and words[0].startswith("."):
            yield number, words[0].lower(), [word.strip("\"'") for word in words[1:]]


def _target(including: Path, number: int, name: str) -> Path:
    path = (including.parent / name).resolve()
    if not path.is_file():
        raise CacheError(f"{including}:{number}: included file {name} not found")
    return path


# A whole file skips its .lib definitions, because ngspice reads a section only when a call names it.
def _body(path: Path, section: str | None):
    inside = False
    found = False
    for number, keyword, arguments in _directives(path):
        if keyword == ".lib" and len(arguments) == 1:
            if inside:
                raise CacheError(f"{path}:{number}: .lib {arguments[0]} opened inside another section")
            inside = True
            found = section is not None and arguments[0].lower() == section.lower()
            continue
        if keyword == ".endl":
            if not inside:
                raise CacheError(f"{path}:{number}: .endl outside a section")
            inside = False
            if found:
                return
            continue
        if found or (section is None and not inside):
            yield number, keyword, arguments

    if inside:
        raise CacheError(f"{path}: section left open at the end of the file")
    if section is not None:
        raise CacheError(f"{path}: no section {section}")


def model_files(lib_path: Path, section: str) -> list[Path]:
    root = Path(lib_path).resolve()
    if not root.is_file():
        raise CacheError(f"model library {lib_path} not found")

    order = [root]
    visited = set()

    def walk(path: Path, part: str | None):
        if (path, part) in visited:
            return
        visited.add((path, part))
        for number, keyword, arguments in _body(path, part):
            if keyword in (".include", ".inc") and arguments:
                target, target_part = _target(path, number, arguments[0]), None
            elif keyword == ".lib" and len(arguments) >= 2:
                target, target_part = _target(path, number, arguments[0]), arguments[1]
            else:
                continue
            if target not in order:
                order.append(target)
            walk(target, target_part)

    walk(root, section)
    return order


# DIGESTS

# Model sets are memoised per process and rechecked by the size, mtime and inode
# of every file, because parsing the combined sky130 set takes about 35 ms and
# every point asks for its key. An in-place edit that keeps all three goes unseen.
_model_sets: dict[tuple[Path, str], tuple[list[Path], list, list]] = {}


def _digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _signatures(paths: list[Path]) -> list:
    signatures = []
    for path in paths:
        status = path.stat()
        signatures.append((status.st_size, status.st_mtime_ns, status.st_ino))
    return signatures


def _model_digests(lib_path: Path, section: str) -> list:
    root = Path(lib_path).resolve()
    memo = (root, section.lower())
    known = _model_sets.get(memo)
    if known is not None:
        paths, signatures, digests = known
        try:
            if _signatures(paths) == signatures:
                return [list(pair) for pair in digests]
        except FileNotFoundError:
            pass

    paths = model_files(root, section)
    signatures = _signatures(paths)
    digests = [[os.path.relpath(path, root.parent), _digest(path)] for path in paths]
    _model_sets[memo] = (paths, signatures, digests)
    return [list(pair) for pair in digests]


def key_inputs(deck: str, params: dict, netlist: Path, corner: str, ngspice_version: str, lib_path: Path,
               section: str, init: list[str], options: dict, code_files: list[Path],
               receiver: Path | None = None, included: list[Path] | None = None) -> dict:
    code = sorted([Path(path).name, _digest(path)] for path in code_files)
    inputs = {
        "deck": deck,
        "params": params,
        "netlist": _digest(netlist),
        "corner": corner,
        "ngspice": ngspice_version,
        "section": section,
        "models": _model_digests(lib_path, section),
        "init": list(init),
        "options": options,
        "code": code,
    }
    if receiver is not None:
        inputs["receiver"] = _digest(receiver)
    if included is not None:
        inputs["included"] = sorted(_digest(path) for path in included)
    return inputs


def _canonical(document) -> str:
    try:
        return json.dumps(document, sort_keys=True, separators=(",", ":"), ensure_ascii=False, allow_nan=False)
    except (TypeError, ValueError) as error:
        raise CacheError(f"not plain JSON: {error}") from error


def _text_digest(text: str) -> str:
    return hashlib.sha256(text.encode("utf-8")).hexdigest()


def cache_key(inputs: dict) -> str:
    return _text_digest(_canonical(inputs))


# STORE

class Cache:
    def __init__(self, root: Path):
        self.root = Path(root)

    def _path(self, key: str) -> Path:
        return self.root / f"{key}.json"

    # A damaged entry is renamed before the error is raised, so the run that meets it
    # fails on that point and the next run simulates the point again.
    def _refuse(self, path: Path, problem: str, cause: Exception | None = None) -> NoReturn:
        refused = path.with_name(path.name + ".refused")
        try:
            os.replace(path, refused)
        except FileNotFoundError:
            pass  # another worker moved it first
        except OSError as error:
            raise CacheError(f"cache entry {path} {problem}. It could not be moved aside to {refused} "
                             f"({error}), so it must be deleted before the point is simulated again") from cause
        raise CacheError(f"cache entry {path} {problem}. It was moved aside to {refused}, "
                         f"and the next run simulates the point again") from cause

    def get(self, inputs: dict) -> dict | None:
        text = _canonical(inputs)
        path = self._path(cache_key(inputs))
        try:
            stored = path.read_bytes()
        except FileNotFoundError:
            return None

        try:
            document = json.loads(stored.decode("utf-8"))
        except (UnicodeDecodeError, json.JSONDecodeError) as error:
            self._refuse(path, f"is not valid JSON ({error})", error)
        if not isinstance(document, dict) or set(document) != {"inputs", "value", "digest"}:
            self._refuse(path, "does not hold exactly inputs, value and digest")

        if document["inputs"] != json.loads(text):
            return None

        # A stored NaN is read back by json.loads but has no canonical form.
        try:
            digest = _text_digest(_canonical(document["value"]))
        except CacheError as error:
            self._refuse(path, f"holds a value that is {error}", error)
        if document["digest"] != digest:
            self._refuse(path, "holds a value that does not match its digest")
        return document["value"]

    def put(self, inputs: dict, value: dict):
        key = cache_key(inputs)
        text = _canonical({"inputs": inputs, "value": value, "digest": _text_digest(_canonical(value))})
        self.root.mkdir(parents=True, exist_ok=True)

        # Write beside the target and rename, so a reader sees the old file or the whole new one.
        handle, temporary = tempfile.mkstemp(dir=self.root, prefix=f".{key}.", suffix=".tmp")
        try:
            with os.fdopen(handle, "w", encoding="utf-8") as stream:
                stream.write(text)
            os.replace(temporary, self._path(key))
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise
