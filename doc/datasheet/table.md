| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC differential gain | at least 50 | 57.662 | dB | tt sample 6 | 57.662 | 58.454 | met |
| unity-gain frequency of the differential loop | at least 50 | 52.54 | MHz | slow | 52.54 | 87.83 | met |
| differential phase margin | at least 60 | 64.1 | deg | fast | 64.1 | 68.925 | met |
| CMFB loop phase margin | at least 45 | 62.522 | deg | fast | 62.522 | 64.604 | met |
| supply current, including the bias reference | at most 400 | 266.51 | uA | fast | 262.64 | 266.51 | met |
| layout area | at most 4000 | 3595.3 | um2 | the bounding box of ota_fd | 3595.3 | 3595.3 | met |
| 1 when both outputs settle to vocm within 1% of vdd, 2 us after a 1 us supply ramp | at least 1 | 1 |  | tt | 1 | 1 | met |
| input offset, one sigma | at most 3 | 1.2041 | mV | tt, sigma of 40 samples | 1.2041 | 1.2041 | met (stretch) |
| differential output swing | at least 1 | 0.36727 | Vpp | slow | 0.36727 | 0.65243 | missed (stretch) |
| slew rate | at least 50 | 36.851 | V/us | slow | 36.851 | 46.253 | missed (stretch) |
