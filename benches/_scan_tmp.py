import sys
sys.path.insert(0, "benches")
import codesearch
from lanelib import env
e = env()
f = e["dir"] / "scan"; f.mkdir(parents=True, exist_ok=True)
codesearch.WORKERS = 2
print(codesearch.pulse_search(e, f, boosts=[3, 4, 5, 6, 7]))
