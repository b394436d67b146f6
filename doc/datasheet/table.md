| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC differential gain | at least 50 | 59.191 | dB | tt sample 31 | 59.191 | 60.114 | met |
| unity-gain frequency of the differential loop | at least 50 | 52.062 | MHz | slow | 52.062 | 87.088 | met |
| differential phase margin | at least 60 | 64.327 | deg | fast | 64.327 | 69.13 | met |
| CMFB loop phase margin | at least 45 | 64.271 | deg | fast | 64.271 | 65.733 | met |
| supply current, including the bias reference | at most 400 | 266.52 | uA | fast | 262.64 | 266.52 | met |
| layout area | at most 4000 | 3952.6 | um2 | the bounding box of ota_fd | 3952.6 | 3952.6 | met |
| 1 when both outputs settle to vocm within 1% of vdd, 2 us after a 1 us supply ramp | at least 1 | 1 |  | tt | 1 | 1 | met |
| input offset, one sigma | at most 3 | 1.0183 | mV | tt, sigma of 40 samples | 1.0183 | 1.0183 | met (stretch) |
| differential output swing | at least 1 | 0.34593 | Vpp | slow | 0.34593 | 0.61632 | missed (stretch) |
| slew rate | at least 50 | 36.359 | V/us | slow | 36.359 | 45.61 | missed (stretch) |
