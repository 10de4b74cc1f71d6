# ---------------------------------------------------------------------------
# cache.py: job results stored by deck hash
# ---------------------------------------------------------------------------

import hashlib
import json
from pathlib import Path

import numpy

from .session import Result


def file_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def job_key(deck_text, version, included):
    """SHA-256 of the deck with its analyses, the ngspice version and every included file."""
    digest = hashlib.sha256()
    for part in (deck_text, version, *(file_hash(path) for path in sorted(map(str, included)))):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)

    def path(self, key):
        return self.folder / f"{key}.npz"

    def get(self, key):
        path = self.path(key)
        if not path.exists():
            return None
        with numpy.load(path, allow_pickle=False) as stored:
            vectors = {name[2:]: stored[name] for name in stored.files if name.startswith("v:")}
            meta = json.loads(str(stored["meta"]))
        return Result(vectors=vectors, measures=meta["measures"], log=meta["log"], points=meta["points"],
                      peak_kb=meta["peak_kb"], core_seconds=meta["core_seconds"])

    def put(self, key, result):
        """Store a good result; a failed job is never cached, so it runs again next time."""
        if not result.ok:
            return
        meta = json.dumps({"measures": result.measures, "log": result.log, "points": result.points,
                           "peak_kb": result.peak_kb, "core_seconds": result.core_seconds})
        temporary = self.path(key).with_suffix(".tmp.npz")
        numpy.savez_compressed(temporary, meta=numpy.array(meta), **{f"v:{name}": value for name, value in result.vectors.items()})
        temporary.replace(self.path(key))
