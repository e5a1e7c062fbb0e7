# sky130_fd_io__top_gpiov2, the general-purpose I/O pad
pad gpiov2 {
    subckt   sky130_fd_io__top_gpiov2
    liberty  sky130_fd_io__top_gpiov2

    supplies {VDDIO vddio VDDIO_Q vddio VDDA vddio VSWITCH vddio VCCD vccd VCCHIB vccd
              VSSIO 0 VSSIO_Q 0 VSSA 0 VSSD 0}

    # A high tie names the supply that the kit relates its pin to.
    ties     {ENABLE_H VDDIO HLD_H_N VDDIO ENABLE_VDDA_H VDDA ENABLE_VDDIO VCCHIB
              ENABLE_VSWITCH_H VSWITCH ENABLE_INP_H 0 HLD_OVR 0 IB_MODE_SEL 0 VTRIP_SEL 0
              ANALOG_EN 0 ANALOG_POL 0 ANALOG_SEL 0}

    reasons {
        ENABLE_H         "The pad is enabled as after power-up, because with ENABLE_H low the control block disables the output driver."
        HLD_H_N          "Hold is released, so the VDDIO-domain latches follow OUT, OE_N and the mode pins."
        ENABLE_VDDA_H    "The analog mux's VDDA-domain level shifter is out of reset, as in the kit's Liberty conditions, and ANALOG_EN low keeps the mux off."
        ENABLE_VDDIO     "The input buffer's VCCHIB-domain level shifter is enabled so that IN follows the pad."
        ENABLE_INP_H     "It sets the input buffer only while ENABLE_H is low, and with ENABLE_H high INP_DIS controls the buffer."
        ENABLE_VSWITCH_H "The analog mux's VSWITCH-domain level shifter is out of reset, as in the kit's Liberty conditions, and ANALOG_EN low keeps the mux off."
        HLD_OVR          "The hold override only acts while HLD_H_N is low, so it is left off."
        IB_MODE_SEL      "The input buffer is referenced to VDDIO, which suits 1.8 V inputs at VDDIO 1.8 V."
        VTRIP_SEL        "The input buffer uses its CMOS trip points, a fixed fraction of VDDIO, rather than the LVTTL ones."
        ANALOG_EN        "The analog mux is disabled, so AMUXBUS_A and AMUXBUS_B are not connected to the pad."
        ANALOG_POL       "It only acts with ANALOG_EN high and is held low as in the kit's Liberty conditions."
        ANALOG_SEL       "It only acts with ANALOG_EN high and is held low as in the kit's Liberty conditions."
    }

    # DM and SLOW are VCCD-domain inputs
    levels   {0 0 1 vccd}

    pad      PAD

    # related power and ground of each pin that a view lists
    rails    {OUT {VCCHIB VSSD} OE_N {VCCHIB VSSD} INP_DIS {VCCD VSSD} IN {VCCHIB VSSD}
              DM {VCCD VSSD} SLOW {VCCD VSSD} PAD {VDDIO VSSIO}}

    # DM 110 selects the strong push-pull driver
    model    strong_fast {DM 110 SLOW 0}
    model    strong_slow {DM 110 SLOW 1}
    arcs     {OUT PAD} {OE_N PAD} {PAD IN} {INP_DIS IN}

    # The analog, ESD-side and VDDIO-level outputs carry no arc and no
    # model, so each is left on a node of its own.
    open     {AMUXBUS_A AMUXBUS_B PAD_A_NOESD_H PAD_A_ESD_0_H PAD_A_ESD_1_H
              IN_H TIE_HI_ESD TIE_LO_ESD}
}
