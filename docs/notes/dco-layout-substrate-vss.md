# dco layout: VSS ends that reach VSS only through the substrate

**Failure.** The first full `signoff run signoff/dco.toml`: lvs failed with "the device
at (-46.88, 354.9) reaches the rest of its net only through the well or substrate" (and
at (-46.88, 361.9) and (92.2, 375.5)): the A-side tap resistors RTA and RAA, and the gear
logic's MG1.

**Cause.** Their VSS ends were tied to local substrate taps only (the resistors' outer
ends 87 um out, the logic's own tie strip), with no metal to the cell's VSS.

**Fix.** The A-side VSS line of each tap row (Metal1, from the ptap column to CP's bottom
plate) runs on to the resistor's outer end; the logic's tie strip, the decoupling caps'
bottom plates and row Q's B-side VSS line are joined by a Metal1 line at x = 91.3; in the
ac core style, CX's bottom plate has a Metal1 line to the foot's tie strip.
