# -----------------------------------------------------------------------------
# no_spiral_q.limits.toml  Corners without a spiral_q row
# -----------------------------------------------------------------------------

[[corner]]
name      = "tt"
temp      = 27

[[spec]]
name      = "spiral_l"
figure    = "spiral.l_ph"
unit      = "pH"
