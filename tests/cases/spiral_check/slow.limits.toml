# -----------------------------------------------------------------------------
# slow.limits.toml         One hot corner and the spiral_q row
# -----------------------------------------------------------------------------

[[corner]]
name      = "slow"
temp      = 85

[[spec]]
name      = "spiral_q"
figure    = "spiral.q"
min       = 10
