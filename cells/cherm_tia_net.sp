* Cherm TIA feedback network
.subckt cherm_tia_net INP INN OUTP OUTN CMS VSS

* feedback resistors, 2 kohm, 4 um wide and 16 times the area of a 1 um body: the kit's rppd
* mismatch reads 0.68% a resistor at 1 x 7.6 um and 0.15% at this size, and R_F set the I/Q gain
* mismatch that the image rejection samples read. The length keeps 2.02 kohm at typical; the
* smaller contact share moves R_F against the bias reference resistor by +0.6% at bcs.
XRFP INP OUTN VSS rppd w=4u l=30.94u b=0
XRFN INN OUTP VSS rppd w=4u l=30.94u b=0

* feedback capacitors, 0.7 pF for a 114 MHz corner and the loop's phase lead
XCFP INP OUTN cap_cmim w=21.6u l=21.6u
XCFN INN OUTP cap_cmim w=21.6u l=21.6u

* input shunt, 2.5 pF per side against the LO-rate current
XCSP INP VSS cap_cmim w=40.8u l=40.8u
XCSN INN VSS cap_cmim w=40.8u l=40.8u

* output common-mode sense, 80 kohm each
* Tie the sense node to the inputs as well (13 kohm each), so it reads the full
* output common mode at DC but a fraction of it where the shunt holds the
* inputs still. That scales down the common-mode loop, which has no shunt in
* its path, to the crossover of the differential loop.
XRSP OUTP CMS VSS rppd w=0.5u l=154u b=0
XRSN OUTN CMS VSS rppd w=0.5u l=154u b=0
XRTP INP CMS VSS rppd w=0.5u l=25u b=0
XRTN INN CMS VSS rppd w=0.5u l=25u b=0

* lead across the output sense, 25 fF per side
* Restores the common-mode margin that VCM used to lend. While VCM carried the quad-input
* resistors it followed the sense and held the loop near 70 degrees, and without that load
* the margin fell to 58 degrees at ss_cold. The zero sits near 80 MHz and passes no DC.
XCSSP OUTP CMS cap_cmim w=4.08u l=4.08u
XCSSN OUTN CMS cap_cmim w=4.08u l=4.08u
.ends cherm_tia_net
