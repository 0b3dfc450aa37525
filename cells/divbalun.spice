.subckt divbalun rfin outp outn iref pd en gstep gstep_b vdd vss

Xrfcore rfin outp outn vb1 vb2 vb3 vb4 fbd tail gstep gstep_b vdd vss rfcore
Xbias iref_int vb1 vb2 vb3 vb4 pd vdd vss bias
Xpowerdown iref iref_int vb1 vb2 vb3 vb4 tail fbd pd en gstep_b vdd vss powerdown

* ISOLATED P-WELL OF MCG
* The junction of rfcore's isolated p-well with its n-well ring (17.91 by 5.78 um inside a
* 1.05 um ring, 86 fF to vdd at 1.2 V) is placed here, because the extraction of rfcore holds
* no device for it and LVS cannot match one. The kit's isolbox also holds the ring's junction to
* the substrate, between vdd and vss, whose diode model stops the power-down operating point at
* -40 C, so only the well's own part is instanced, with the areas isolbox would give it.
XISO rfin vdd dpwdnw w=20.01u l=7.88u aw=103.52e-12 pw=47.38e-6 xd=0 mf=1 scaling=1e-6 xds=0
+ pws=47.38 aws=103.52

* ESTIMATED WIRE LOADS
* plain capacitors for the wiring outside rfcore only, from its ports to the pad, the mixer,
* the footer and the header; the wiring inside rfcore comes from its extraction
Cwire_rfin rfin vss 20f
Cwire_outp outp vss 15f
Cwire_outn outn vss 15f
Cwire_tail tail vss 5f
Cwire_fbd fbd vss 5f

.ends divbalun
