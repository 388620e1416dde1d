"""STAND-IN FOR TESTS ONLY: tools/encoder_codes.py's interface for the sweep's tests.

It gives every state ideal codes from the cosine and sine of its phase, so that the tests run
without Icarus. The product takes its codes from the encoder's own run.
"""

import math


def codes(states):
    out = []
    for p, a in states:
        angle = math.radians(p * 2.8125)
        scale = 10 ** (-0.5 * a / 20)
        i, q = math.cos(angle), math.sin(angle)
        out.append(dict(si=int(i < -1e-9), sq=int(q < -1e-9), ci=round(63 * scale * abs(i)),
                        cq=round(63 * scale * abs(q))))
    return out
