# Macro views: LEF of adc_analog from its GDS

set gds $::env(VIEWS_GDS)
set lef $::env(VIEWS_LEF)

# Read the drawn macro; the labels at its edge become its ports again
gds readonly true
gds read $gds
load adc_analog
select top cell
port makeall

# Direction and use of each port
set ports {
    vdd inout power
    vss inout ground
    vin input signal
    vref input signal
    clk input clock
    en input signal
    rstb input signal
    q output signal
    clk_out output clock
}
foreach {name class use} $ports {
    port $name class $class
    port $name use $use
}

# Keep the inside as obstruction, so the chip's router sees only the pins
lef write [file rootname $lef] -hide
quit -noprompt
