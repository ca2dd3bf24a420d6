# Power-good detector dropped out at high VDDD

The pull-down that holds GOOD low when PB is missing was first an NMOS of W = 0.5 um, L = 20 um with VDDD on
its gate. At VDDD = 1.4 V it sank more than the 0.5 uA of the PB unit, so GOOD fell and VOK went low again
with both supplies and the bias present.

The device is now L = 80 um. It sinks about 0.15 uA at VDDD = 1.32 V at the fast corner, and a DC sweep of
VDDD to 1.5 V keeps VOK high at every corner. The detector threshold is 0.88 V at tt, 0.94 V at slow and
0.80 V at fast.
