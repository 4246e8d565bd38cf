# Controller pin placement

# Gather the register outputs round the clock
# The port registers are stacked by their pins and clocked from buffers beside the clk pin, so
# their pins are kept together on one edge with clk in the middle, and each channel's decision
# sits beside its DAC selects.
proc bus_bits {name width} {
    set bits {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend bits "$name\[$bit\]"
    }
    return $bits
}

set port_order [concat \
    [bus_bits therm_ch1 7] [bus_bits bin_ch1 4] [bus_bits lms_code 7] \
    [bus_bits up_ch1 7] [bus_bits dn_ch1 7] comp_ch1 track_ch1 strobe_en_ch1 \
    clk \
    strobe_en_ch2 track_ch2 comp_ch2 [bus_bits dn_ch2 7] [bus_bits up_ch2 7] \
    [bus_bits dout 8] dout_ch dout_valid [bus_bits therm_ch2 7] [bus_bits bin_ch2 4]]
set_io_pin_constraint -region bottom:* -group -order -pin_names $port_order
