# SG13G2 kit table (ihp-sg13g2)

namespace eval kit {
    variable name sg13g2
    variable pdk ihp-sg13g2
    variable vdd 1.2
    variable models {
        nmos  sg13_lv_nmos
        pmos  sg13_lv_pmos
        rpoly rppd
    }
    variable model_dir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    variable osdi_dir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    variable spiceinit [join [list \
        "set ng_nomodcheck" \
        "osdi [file join $osdi_dir psp103.osdi]" \
        "osdi [file join $osdi_dir r3_cmc.osdi]"] \n]
    variable magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    variable limits signoff/if_biquad_sg13g2.limits.toml
}

# ngspice lines that load the models of one corner
proc kit::spice_models {process {res typ}} {
    variable model_dir
    if {$process ni {tt ss ff sf fs}} {
        error "gadsize: sg13g2 has no process corner '$process'"
    }
    if {$res ni {typ bcs wcs}} {
        error "gadsize: sg13g2 has no resistor corner '$res'"
    }
    return [list \
        ".lib [file join $model_dir cornerMOSlv.lib] mos_$process" \
        ".lib [file join $model_dir cornerRES.lib] res_$res"]
}
