"""noon-vector's production trim procedure.

As a tester would: S21 of states p = 0 and p = 32 at 26 GHz on one mismatch sample, in one ngspice
session, GT on the I/Q gain imbalance and QT on the quadrature error, in rounds until neither code
moves. `python3 -m trim` runs it (see trim/__main__.py); trim.search holds the search,
trim.bench the deck and the measurement, trim.ngspice the session.
"""
