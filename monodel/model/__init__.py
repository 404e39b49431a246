"""Per-branch delay model, its fit and the ring's predicted period."""
