# sky130_ulvls__fill_2: filler, 2 site(s) wide. Keeps the VDDH nwell, the implants, the rails and
# the VDDL strap continuous across gaps in a row. No devices.
# usage: ULVLS_OUT=<outdir> magic -dnull -noconsole -rcfile $RC <this file>
source [file join [file dirname [info script]] .. .. scripts magic ulvls.tcl]
set cell sky130_ulvls__fill_2
ulvls::begin $cell 0.92
ulvls::frame_ports
ulvls::finish $cell $env(ULVLS_OUT)
quit -noprompt
