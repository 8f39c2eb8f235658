* dco_loaded -- the DCO with its real loads (design review L2): one deck fragment,
* used both by the loop bench's DCO probe (benches/loop.py) and by the loop deck
* itself, so the probe measures the oscillator the loop runs (code, fine unit,
* proportional steps: R7). It only connects cells: bias_cgm, dco_tank (the dco cell
* with its two coils), div2_ms (driven by both DCO phases, its tails from bias_cgm)
* and the two CML-to-CMOS buffers on the divide-by-2 (the half-drive ck2g copy for
* the TSPC chain and the spine copy). The spine gate and the 500 fF spine, the chain,
* the detector and the logic stay in the loop deck.
*
* Ports (in order):
*   VDD     supply      1.2 V +-5 % (the analog supply: bias, DCO, div2_ms, both c2c)
*   VSS     ground
*   EN      in   enable of the bias and the DCO
*   C5..C0  in   coarse code, full swing, C + 1 raises the frequency
*   F31..F0 in   fine thermometer, F[k] = 1 raises the frequency
*   UP      in   proportional cell: 1 raises the frequency
*   ACQ TRK in   proportional cell mode (400 kHz with both, 100 kHz with TRK alone)
*   OUTP OUTN out  DCO tank, 4.0 GHz
*   D2P D2N out  div2_ms outputs, 2.0 GHz CML
*   CK2G    out  ck2g, rail-to-rail 2.0 GHz for the TSPC chain (load: the chain, ~6 fF)
*   CKS     out  the spine buffer's output (load: spine_gate's clock input)
* Start: a deck using it states the tank's and the divider's starting voltages
* (.ic on OUTP/OUTN and D2P/D2N; see benches/loop.py).
.subckt dco_loaded VDD VSS EN C5 C4 C3 C2 C1 C0
+ F31 F30 F29 F28 F27 F26 F25 F24 F23 F22 F21 F20 F19 F18 F17 F16
+ F15 F14 F13 F12 F11 F10 F9 F8 F7 F6 F5 F4 F3 F2 F1 F0 UP ACQ TRK
+ OUTP OUTN D2P D2N CK2G CKS
XBIAS VDD VSS EN VBN VBP bias_cgm
XDCO VDD VSS OUTP OUTN VBN VBP EN C5 C4 C3 C2 C1 C0
+ F31 F30 F29 F28 F27 F26 F25 F24 F23 F22 F21 F20 F19 F18 F17 F16
+ F15 F14 F13 F12 F11 F10 F9 F8 F7 F6 F5 F4 F3 F2 F1 F0 UP ACQ TRK dco_tank
XDIV VDD VSS OUTP OUTN D2P D2N VBN div2_ms
XCKG VDD VSS D2P D2N CK2G c2c drive=0.5
*   XCKG  ck2g copy of the CML-to-CMOS buffer, half the output stage (the chain's load)
XCKS VDD VSS D2P D2N CKS c2c drive=1
*   XCKS  the spine copy, full output stage (drives spine_gate into 500 fF)
.ends dco_loaded
