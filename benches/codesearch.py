"""Code choice for the lane bench (stub while the lane closes on behavioural blocks)."""


def choose(e):
    codes = {"b": 4, "cal": 0, "w": 0, "h": 20, "c": 40, "de": 0, "ee": 0, "do": 0, "eo": 0,
             "l": 80, "lse": 0, "lso": 0}
    return codes, "fixed first-cut codes (no search yet)"
