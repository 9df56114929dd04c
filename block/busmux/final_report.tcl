# The other stages skip their metrics, because report_power spends about 30 s of CPU on this block
# (OpenSTA's activity propagation through the 16-leg function of each lane), so only the final
# report runs it.
set ::env(SKIP_REPORT_METRICS) 0
