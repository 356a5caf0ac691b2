"""TORSA's read model: the bitline differential that the replica's trip freezes, and the read-failure
probability of each trim code, with every parameter from block simulations at the run's corner."""
