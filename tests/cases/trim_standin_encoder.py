"""STAND-IN FOR TESTS ONLY: tools/encoder_codes.py's interface, for the trim's tests.

The product takes its codes from the encoder's Icarus run; this stand-in gives the two axis
states so that the tests can run without Icarus. It records its calls in CALLS.
"""

CALLS = []


def codes(states):
    CALLS.append(list(states))
    table = {(0, 0): dict(si=0, sq=0, ci=63, cq=0), (32, 0): dict(si=0, sq=0, ci=0, cq=63)}
    return [table[tuple(s)] for s in states]
