from fidal.spice.cache import Cache


def test_round_trip(tmp_path):
    cache = Cache(tmp_path / "cache" / "fidal.sqlite")
    cache.put("abc", [1.5e-10, None, 2.25e-11])
    assert cache.get("abc") == [1.5e-10, None, 2.25e-11]


def test_missing_key(tmp_path):
    cache = Cache(tmp_path / "fidal.sqlite")
    cache.put("abc", [1.0])
    assert cache.get("abd") is None


def test_second_reader(tmp_path):
    Cache(tmp_path / "fidal.sqlite").put("abc", [1.0, 2.0])
    assert Cache(tmp_path / "fidal.sqlite").get("abc") == [1.0, 2.0]


def test_replaced(tmp_path):
    cache = Cache(tmp_path / "fidal.sqlite")
    cache.put("abc", [1.0])
    cache.put("abc", [2.0])
    assert Cache(tmp_path / "fidal.sqlite").get("abc") == [2.0]


def test_cache_from_another_thread(tmp_path):
    import threading

    cache = Cache(tmp_path / "cache.sqlite")
    cache.put("key", [1.0])
    found = []
    thread = threading.Thread(target=lambda: found.append(cache.get("key")))
    thread.start()
    thread.join()
    assert found == [[1.0]]


def test_entries_counted(tmp_path):
    # an empty cache is still a cache: the simulator tests it against None
    cache = Cache(tmp_path / "figures.sqlite")
    assert cache.entries() == 0 and cache
    cache.put("a", [1.0])
    cache.put("b", [2.0])
    cache.put("a", [3.0])
    assert cache.entries() == 2
