create_clock -name CLK -period 2.0 [get_ports CLK]
