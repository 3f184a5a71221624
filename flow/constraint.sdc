current_design fogs_encoder

# 200 MS/s sample clock
create_clock -name CLK -period 5.0 [get_ports CLK]
set_clock_transition 0.1 [get_clocks CLK]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the clocked testbenches move D, RST_N and PD 1 ns after the falling edge, so 3.5 ns
# after the rise, with 0.1 ns edges through 50 ohm; 50 ohm into an input pin adds
# well under 1 ps. PD is taken and released while CLK is low, and FORMAT is static
# but timed like the data.
set data_inputs [get_ports {D[*] RST_N PD FORMAT}]
set_input_delay -clock CLK -max 3.6 $data_inputs
set_input_delay -clock CLK -min 3.5 $data_inputs
set_input_transition 0.1 $data_inputs

# the driver flip-flops capture T and B on the falling edge. set-up is 0.2 ns
# at slow, so the data must arrive 2.3 ns after the rising edge; a rising-edge
# output delay would pass paths that miss the master latch.
# the driver's slave latch closes at the rise and holds for 0.15 ns, so no output
# may move until 0.15 ns after the rise that launches it.
set element_outputs [get_ports {T[*] B[*]}]
set_output_delay -clock CLK -clock_fall -max 0.2 $element_outputs
set_output_delay -clock CLK -min -0.15 -add_delay $element_outputs

# driver data input of 7.9 fF at fast, with its wire
set_load 0.015 $element_outputs
