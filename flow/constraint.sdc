current_design restria_search

# refclk at 16.368 MHz with margin, and pclk at the ring's fastest free-running code
# pclk is lo000 over eight. Code 15 at ff cold runs near 6 GHz at the input's scale, so
# the counter is timed at 250 MHz.
create_clock -name refclk -period 50.0 [get_ports refclk]
create_clock -name pclk -period 4.0 [get_ports pclk]

# The two clocks are unrelated, and every crossing goes through a synchroniser.
set_clock_groups -asynchronous -group {refclk} -group {pclk}

# static pins, timed against refclk
set_input_delay 10.0 -clock refclk [get_ports {auto code_pins[*]}]
set_output_delay 10.0 -clock refclk [get_ports {code[*] locked}]
set_load 0.01 [all_outputs]

# en resets both domains asynchronously and is released through each domain's synchroniser,
# so no path from it is timed.
set_false_path -from [get_ports en]
