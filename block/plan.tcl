# Floorplan of the routed block in database units (1000 a micron): 152
# sites by 9 rows. Rows 0 and 8 are always-on, rows 2, 4 and 6 hold one
# island each and the rows between are empty halos.
namespace eval ::icdr::block {
    variable die {0 0 75440 29920}
    variable plan {
        core {2760 2720 72680 27200}
        rows 9
        supplies {VDD VSS}
        nets {VDD VSS llcr_vvdd llcr_vvss cr_vvss foot_vvss}
        islands {
            {name llcr row 2 x0 4140 x1 71300 vpwr llcr_vvdd vgnd llcr_vvss}
            {name cr row 4 x0 4140 x1 71300 vpwr VDD vgnd cr_vvss}
            {name foot row 6 x0 4140 x1 71300 vpwr VDD vgnd foot_vvss}
        }
    }
    # instances of each island, by the start of their names
    variable members {llcr llcr_ cr cr_ foot foot_}
}
