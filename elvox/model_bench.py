from elvox.decks import BenchError

# Each step measures at the corner and returns its figures as a dict. A value that is a list
# prints one line an element. Later steps read earlier steps' figures from results.
STEPS = {}


def step(name):
    def register(function):
        STEPS[name] = function
        return function
    return register


def show(figures):
    for name, value in figures.items():
        for item in value if isinstance(value, (list, tuple)) else [value]:
            print(f"{name} = {item}", flush=True)


def main(corner, only=None):
    if only and only not in STEPS:
        raise BenchError(f"no model-bench step {only!r} (steps: {' '.join(STEPS)})")
    results = {}
    for name, function in STEPS.items():
        if only and name != only:
            continue
        results[name] = function(corner, results)
        show({key: value for key, value in results[name].items() if not key.startswith("_")})
    return 0


from elvox import oscillator  # noqa: E402,F401
from elvox import pump  # noqa: E402,F401
from elvox import divider  # noqa: E402,F401
from elvox import pushing  # noqa: E402,F401
