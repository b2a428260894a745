# VCOM buffer datasheet

The VCOM buffer holds the common electrode of a display panel at the voltage on VIN. The electrode looks like 1 nF in series with 200 ohm. The buffer is a unity-gain, rail-to-rail, class-AB amplifier on IHP SG13G2, built only from sg13_hv MOS devices and rppd resistors, and it runs from 3.0 to 3.6 V between -20 and 85 C. It has two static modes. Low-power mode draws at most 8 uA and is meant for a panel that is holding still, and fast mode draws at most 40 uA for a panel that is being driven.

## How it works

The signal passes through three stages, and every current in them is a fixed multiple of a unit current Iu. The bias block takes the 0.5 uA reference on IBIAS and sets Iu to 0.1 uA in low-power mode and 0.5 uA in fast mode.

The input stage is a complementary pair, an NMOS pair for the upper part of the range and a PMOS pair for the lower part. Both pairs run in weak inversion, so their transconductance is set by their tail currents. An adaptive bias block keeps the sum of the two tails nearly constant. It senses each pair with a small replica driven from VIN, and when one pair runs out of headroom near a rail its spare current goes to the other pair's tail. In the middle of the range each tail carries about 0.6 uA in low-power mode, and near a rail the pair that still works carries about 1.2 uA.

Two summing stages fold the drain currents of both pairs onto the gate nodes GP and GN of the output devices. Each gate node returns through a gate resistor to a diode-connected replica of its output device, so with no signal the output device copies the replica and the quiescent current is set by that translinear loop. A signal current through the gate resistor moves the gate by up to about 0.45 V, which raises the output current by about three decades. That is how the buffer slews its 1 nF without a slew-boost circuit. The load capacitor is the dominant pole, so there is no Miller capacitor, and the gate resistors are cut to one fifth in fast mode so that the gate-node pole stays well above the loop crossover in both modes.

A step of the input is followed in three phases. First the output current sits near the slew current that the steered tail current allows, about 180 uA in low-power mode and about 390 uA in fast mode at tt. Then, within some 50 mV of the target, the output current falls as 2 I_Q sinh of the gate swing, and finally the loop settles linearly with the load's time constant. The settle bench's step of 0.2 V to 2.8 V takes about 24 us in low-power mode and 14 us in fast mode at tt, well inside the limits of 100 us and 25 us.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | positive supply |
| VSS | supply | 0 V | ground and substrate |
| VIN | input | 0 to VDD | voltage to be buffered |
| VFB | input | 0 to VDD | inverting input, tied to VOUT at the pad |
| VOUT | output | 0.15 V to VDD - 0.15 V | drives the electrode through its 200 ohm |
| IBIAS | input | 0.5 uA | reference current sourced from VDD into the pin |
| MODE | input | CMOS, VDD domain | 0 for low-power, 1 for fast, static; an open pin falls to low-power |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 3.0 to 3.6 V |
| Temperature | -20 to 85 C |
| Input VIN for the specified accuracy | 0.15 V to VDD - 0.15 V |
| Load | 1 nF in series with 200 ohm; stable from 100 pF to 1 nF with the 200 ohm |
| Reference current on IBIAS | 0.5 uA |

The corners of the sign-off are tt (3.3 V, 27 C), ss_3v0_85c, ss_3v0_m20c (slow MOS, resistors and capacitors at their worst case) and ff_3v6_m20c (fast MOS, passives at their best case).

## Figures

FIGURES

## Curves

CURVES

## Real-number model

MODEL

## Layout

The buffer is 43,600 um2 in Metal1 to TopMetal1. Each block is drawn by a short Magic Tcl script from the kit's device generators, with its matched devices placed by hand. The input pairs are common-centroid rows between dummies, the mirrors of the adaptive bias, the bias block and the summing stages are interdigitated with dummies at the row ends, and the gate resistors are one folded rppd array with a dummy strip at each end. Every block sits in its own substrate-tie ring, and the top script joins the blocks' Metal4 pads with Metal5 stubs to TopMetal1 trunks that carry the pins.

![layout](layout.png)

LAYOUT
