# Bench failures and their fixes

## 1 Measures that find no crossing

The first startup deck took the last time VOUT fell through 1.24 V with a
`meas ... when` line. At tt and 0.85 V per side VOUT never exceeds 1.24 V, so
the measure failed, and the sign-off command voided the run because the
ready time rested on it (run `signoff sim signoff/gratwin.toml startup
--corner tt`, schematic). The decks now take such times from vector
expressions over the whole run, for example the last sample at which the IP
is not ready, so a case that does not occur gives a defined value. A `when`
measure is kept only where its failure is itself a failure of the circuit.

## 2 Brown-out from a cold start never releases

At 0.72 V per side the light range with no load gives about 1.25 V on VRECT,
under the POR's release point of about 1.31 V, so reset never released and
the tag never drew its load (run `signoff sim signoff/gratwin.toml brownout
--corner tt`, schematic). The case of the design review, a tag that loads
1 mA near the bottom of the field range, was therefore not reached. The bench
now releases at 0.85 V per side, lets the tag load, and then weakens the field
to 0.72 V, which is how a brown-out reaches a working tag. A run that never
releases is an error, not a pass.

## 3 Ideal load sink pulled VOUT below ground

In the first field-dip run the 1 mA load sink kept drawing its current as the
field collapsed, and VOUT went to -0.46 V (run `signoff sim
signoff/gratwin.toml field_dip --corner tt`, schematic). No tag core does
this. The load in the tag fragment now has 0.2 V of compliance, below which
its current falls linearly to zero. Above 0.2 V nothing changes.

## 4 Field dip deeper than the case

A dip to 0.3 V per side and then to 0.5 V per side took VOUT to 0.12 V, which
is a new start rather than the case of a dip that resets the tag while VOUT
stays above 0.6 V. The dip is now to 0.65 V per side for 2 us, which asserts
reset and leaves VOUT at 0.74 V or more at tt.
