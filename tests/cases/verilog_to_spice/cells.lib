/* ========================================================================== */
/* cells.lib  kit cell pin directions for the converter tests                 */
/* ========================================================================== */

library ("converter_cases") {
    cell ("sky130_fd_sc_hd__inv_1") {
        pg_pin ("VGND") { pg_type : "primary_ground"; }
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A)"; }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () { related_pin : "A"; }
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "D"; clear : "!RESET_B"; }
        pin ("CLK") { direction : "input"; clock : "true"; }
        pin ("D") { direction : "input"; }
        pin ("Q") { direction : "output"; function : "IQ"; }
        pin ("RESET_B") { direction : "input"; }
    }
    cell ("sky130_fd_sc_hd__conb_1") {
        pin ("HI") { direction : "output"; function : "1"; }
        pin ("LO") { direction : "output"; function : "0"; }
    }
}
