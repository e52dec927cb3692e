library ("kit excerpt") {
    cell ("sky130_fd_sc_hd__and2_1") {
        pin ("A") { direction : "input"; capacitance : 0.0015; }
        pin ("B") { direction : "input"; capacitance : 0.0015; }
        pin ("X") { direction : "output"; timing () { related_pin : "A"; } }
    }
    cell ("sky130_fd_sc_hd__conb_1") {
        pin ("HI") { direction : "output"; }
        pin ("LO") { direction : "output"; }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("CLK") { direction : "input"; clock : "true"; }
        pin ("D") { direction : "input"; }
        pin ("Q") { direction : "output"; }
        pin ("RESET_B") { direction : "input"; }
    }
}
