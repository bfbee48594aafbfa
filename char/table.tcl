# Cells, corners and table indexes of the characteriser

namespace eval char {
    # Each arc lists its side states, the other inputs' levels while the
    # related pin switches. An arc with no `when` takes the slowest of them.
    variable cells {
        icdr_inv_1 {
            kind logic
            inputs {A}
            output Y
            function {!A}
            arcs {
                {pin A side {{}}}
            }
        }
        icdr_nand2_1 {
            kind logic
            inputs {A B}
            output Y
            function {!(A&B)}
            arcs {
                {pin A side {{B 1}}}
                {pin B side {{A 1}}}
            }
        }
    }

    # Power cells carry no logic and get no arcs. Each pg pin has its Liberty
    # pg_type and its level in active mode (1 for VDD). A virtual rail also
    # has its switch_function, the condition that turns it off, and its
    # pg_function, the supply that it comes from. Each signal pin has its
    # direction and its active-mode level, at which it is held while another
    # pin's capacitance is measured. Signal pins belong to the true supplies.
    set true_rails {
        VDD {type primary_power level 1 bias VPB}
        VNB {type pwell level 0}
        VPB {type nwell level 1}
        VSS {type primary_ground level 0 bias VNB}
    }
    set virtual_ground {VVSS {type internal_ground level 0 switch_function !VG pg_function VSS}}
    dict set cells icdr_llcr_sw_4 [dict create kind power switch_cell_type coarse_grain \
        pg_pins [dict merge $true_rails {VVDD {type internal_power level 1 switch_function SLEEPB pg_function VDD}} \
            $virtual_ground] \
        pins {DROWSY {direction input level 0} SLEEPB {direction input level 0} VG {direction inout level 1}}]
    dict set cells icdr_cr_sw_4 [dict create kind power switch_cell_type coarse_grain \
        pg_pins [dict merge $true_rails $virtual_ground] \
        pins {DROWSY {direction input level 0} VG {direction inout level 1}}]
    dict set cells icdr_foot_sw_4 [dict create kind power switch_cell_type coarse_grain \
        pg_pins [dict merge $true_rails $virtual_ground] \
        pins {VG {direction input level 1}}]
    # The tap's wells are on VDD and VSS, and the row's rails pass through.
    dict set cells icdr_tap_aon [dict create kind power \
        pg_pins {
            VDD {type primary_power level 1}
            VGND {type primary_ground level 0}
            VPWR {type primary_power level 1}
            VSS {type primary_ground level 0}
        } \
        pins {}]
    unset true_rails virtual_ground

    # The kit's cells of the same pins and function, characterised only to
    # compare with ours. `reference` names the cell that each stands beside.
    foreach {kit ours} {
        sky130_fd_sc_hd__inv_1 icdr_inv_1
        sky130_fd_sc_hd__nand2_1 icdr_nand2_1
    } {
        dict set cells $kit [dict merge [dict get $cells $ours] [list reference $ours]]
    }
    unset kit ours

    # The kit's drive-1 indexes (those of sky130_fd_sc_hd__inv_1 at each
    # corner): input slew in ns and output load in pF.
    variable corners {
        tt_025C_1v80 {
            process tt
            vdd 1.8
            temp 25
            slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
            loads {0.0005 0.00133517 0.00356533 0.00952062 0.0254232 0.0678883 0.181284}
        }
        ss_100C_1v60 {
            process ss
            vdd 1.6
            temp 100
            slews {0.01 0.0281727 0.0793701 0.223607 0.629961 1.77477 5.0}
            loads {0.0005 0.00152952 0.00467884 0.0143127 0.0437831 0.133934 0.409708}
        }
    }
}
