lorimp jitter stage bench
.include spice/tx_core.spice

* Keep the sparse solver, because KLU gives wrong .noise results.
.options sparse
.end
