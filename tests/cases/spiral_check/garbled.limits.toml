# -----------------------------------------------------------------------------
# garbled.limits.toml      Limits file cut off inside a table
# -----------------------------------------------------------------------------

[[corner]]
name      = "tt"
temp      = 27

[[spec
name      = "spiral_q"
min       = 10
