"""The noon-vector model: block simulations, their fits and the Verilog-A model over the states."""
