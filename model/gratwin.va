// =============================================================================
// gratwin.va  Averaged Gratwin front end: doubler, limiter, LDO
// =============================================================================
//
// The doubler follows the equivalent circuit of the cross-coupled converter in
// "A Cross-Coupled Type AC-DC Converter for Remote Power Feeding to a RFID
// Tag", section 3.1 (Equivalent Circuit and Power Efficiency), Eq. (17) to
// (20): an ideal 1:2 ratio from the per-side amplitude to the output, with the
// series resistance R_SC on the output. An input loss conductance stands for
// the charge that the latch returns each period.
//
// The input is the square-wave equivalent of the coil ends. The testbench
// feeds each side with pi/4 of the open-circuit amplitude behind 25 ohm, the
// DC equivalent of the series-tuned source driving a latched bridge, so
// V(LA, LB) is the square wave's amplitude and the ideal ratio absorbs no
// pi/4 as a loss.

`include "constants.vams"
`include "disciplines.vams"

// smooth one-way and selection functions
`define SOFTPLUS(x, s) ((x) > 0 ? (x) + (s)*ln(1 + exp(-(x)/(s))) : (s)*ln(1 + exp((x)/(s))))
`define SIGMOID(x, s)  (0.5*(1 + tanh((x)/(s))))

// =============================================================================
// Doubler
// =============================================================================
// Latched mode: the bridge holds the coil ends at the rails, so
//   VRECT = V(LA, LB) - rsc*I
// Released mode: at light load the bridge lets the coil ends go, VRECT follows
// the peak of the coil voltage, 4/pi of the square-wave amplitude, less a
// threshold drop:
//   VRECT = (4/pi)*V(LA, LB) - vpk - rpk*I
// The bridge runs in the mode that delivers more current at the present
// VRECT, which is the upper envelope of the two load lines. Each mode is one
// way and has its own input loss conductance. A mode that the block runs of
// a range never reach is switched off for that range.

module gratwin_doubler(LA, LB, VRECT, VSS);
    inout LA, LB, VRECT, VSS;
    electrical LA, LB, VRECT, VSS;

    parameter real rsc    = 50    from (0:inf);   // R_SC, latched mode (ohm)
    parameter real gin    = 1e-4  from [0:inf);   // input loss, latched mode (S)
    parameter real vpk    = 0.25  from (-inf:inf);// threshold drop, released mode (V)
    parameter real rpk    = 1e3   from (0:inf);   // output resistance, released mode (ohm)
    parameter real gpk    = 1e-5  from [0:inf);   // input loss, released mode (S)
    parameter integer latched  = 1 from [0:1];     // latched mode seen in the block runs
    parameter integer released = 1 from [0:1];     // released mode seen in the block runs
    parameter real vsmooth = 2e-3 from (0:inf);   // one-way knee (V)
    parameter real ismooth = 2e-6 from (0:inf);   // mode selection width (A)

    real vin, vrect, kpk, ilatched, ireleased, weight, iout, iin;

    analog begin
        vin   = V(LA, LB);
        vrect = V(VRECT, VSS);
        kpk   = 4/`M_PI;

        // branch currents
        ilatched  = latched*`SOFTPLUS(vin - vrect, vsmooth)/rsc;
        ireleased = released*`SOFTPLUS(kpk*vin - vpk - vrect, vsmooth)/rpk;

        // mode selection
        weight = `SIGMOID(ireleased - ilatched, ismooth);
        iout = weight*ireleased + (1 - weight)*ilatched;

        // ideal ratios and input loss
        iin = (1 - weight)*(ilatched + latched*gin*vin)
            + weight*(kpk*ireleased + released*gpk*vin);

        I(LA, LB)     <+ iin;
        I(VSS, VRECT) <+ iout;
    end
endmodule

// =============================================================================
// Limiter
// =============================================================================
// DC shunt current against VRECT: exponential below the clamp and straight
// above it, joined by a softplus,
//   I = gclamp*nclamp*ln(1 + exp((VRECT - vclamp)/nclamp))
// The coil shunt shares the VRECT shunt's gate and draws kcoil times its
// current with VRECT across the coil ends. It conducts for the share
// coil_duty of the period, all of it for a shunt from coil end to coil end.

module gratwin_limiter(VRECT, LA, LB, VSS);
    inout VRECT, LA, LB, VSS;
    electrical VRECT, LA, LB, VSS;

    parameter real gclamp    = 0.1   from (0:inf);   // slope above the clamp (S)
    parameter real vclamp    = 1.75  from (0:inf);   // clamp level (V)
    parameter real nclamp    = 0.03  from (0:inf);   // exponential slope below it (V)
    parameter real kcoil     = 0     from [0:inf);   // coil-end pair over the VRECT shunt
    parameter real coil_duty = 0.5   from [0:1];     // share of the period a coil end is high
    parameter real vsmooth   = 10e-3 from (0:inf);   // one-way knee of the coil-end current (V)

    real ishunt;

    analog begin
        ishunt = gclamp*`SOFTPLUS(V(VRECT, VSS) - vclamp, nclamp);

        I(VRECT, VSS) <+ ishunt;
        I(LA, LB)     <+ coil_duty*kcoil*ishunt*tanh(V(LA, LB)/vsmooth);
    end
endmodule

// =============================================================================
// LDO and quiescent load
// =============================================================================
// The output is the smaller of the regulated and the dropout level at the
// pass current I,
//   VOUT = min(V(VREF) + voffset - rout*I, VRECT - vdropout - rdropout*I)
// joined smoothly, and the blocks on VRECT (ldo, por, bias, range_shift) draw
//   Iq = iq + gq*(VRECT - 1.4)
// The pass current is drawn from VRECT and delivered into VOUT through a
// voltage-defined branch, which converges better than a current-defined
// minimum near the edge of dropout.

module gratwin_ldo(VRECT, VREF, VOUT, VSS);
    inout VRECT, VREF, VOUT, VSS;
    electrical VRECT, VREF, VOUT, VSS;
    branch (VOUT, VSS) supply;

    parameter real voffset  = 0     from (-inf:inf); // output against VREF at no load (V)
    parameter real rout     = 10    from (0:inf);    // load regulation (ohm)
    parameter real vdropout = 0.01  from (-inf:inf); // dropout at zero current (V)
    parameter real rdropout = 20    from (0:inf);    // dropout slope (ohm)
    parameter real iq       = 25e-6 from [0:inf);    // quiescent current at 1.4 V (A)
    parameter real gq       = 1e-5  from (-inf:inf); // its slope against VRECT (S)
    parameter real vsmooth  = 1e-3  from (0:inf);    // join of the two levels (V)

    real vrect, ipass, vregulate, vdropped;

    analog begin
        vrect = V(VRECT, VSS);
        ipass = -I(supply);

        // regulated and dropout levels, smooth minimum
        vregulate = V(VREF, VSS) + voffset - rout*ipass;
        vdropped  = vrect - vdropout - rdropout*ipass;
        V(supply) <+ vregulate - `SOFTPLUS(vregulate - vdropped, vsmooth);

        I(VRECT, VSS) <+ ipass + iq + gq*(vrect - 1.4);
    end
endmodule
