import json
import sqlite3
from pathlib import Path


class Cache:
    """Measured figures by deck hash; never waveforms."""

    def __init__(self, path):
        self.path = Path(path)
        self.path.parent.mkdir(parents=True, exist_ok=True)
        # one worker's threads take turns under the pool's lock
        self.db = sqlite3.connect(str(self.path), timeout=60, check_same_thread=False)
        self.db.execute("pragma journal_mode=wal")
        self.db.execute("create table if not exists figures (key text primary key, value text)")
        self.db.commit()

    def get(self, key):
        row = self.db.execute("select value from figures where key = ?", (key,)).fetchone()
        return None if row is None else json.loads(row[0])

    def put(self, key, figures):
        self.db.execute("insert or replace into figures values (?, ?)", (key, json.dumps(figures)))
        self.db.commit()

    def entries(self):
        return self.db.execute("select count(*) from figures").fetchone()[0]
