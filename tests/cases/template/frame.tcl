# shared frame of the template cases: rails, wells, bands and pin A
source [file join [file dirname [info script]] .. .. .. layout template.tcl]

proc frame {name width} {
    icdr::start $name $width
    icdr::ports {A VGND VNB VPB VPWR}
    icdr::rails
    icdr::wells
    icdr::bands
}
