# RS and D of a domino cell must not fall while CLK is high. The Liberty states this as
# hold_falling, which OpenSTA checks against the CLK fall at or before the launch, so a path
# launched at CLK rise would pass. The multicycle moves the check to the CLK fall after it.
set_multicycle_path -hold -1 -rise_from [get_clocks CLK] -to [get_pins {dut/RS* dut/D*}]
