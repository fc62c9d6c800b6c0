| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| calibrated error, share of C | at most 3 | 1.5 | % | ss temp=27 vdd=3.3 | 0.5 | 1.5 | met |
| distance from the fit | at most 1 | 0.14876 | fF | ss temp=27 vdd=3.3 | 0.047512 | 0.14876 | met |
| error at 10 fF | at least -1, at most 1 | -0.12 | fF | ss temp=27 vdd=3.3 | -0.12 | 0.1 | met |
| DUT branch alone \| no DUT | at most 2 | 1.75 | fF | ss temp=27 vdd=3.3 | 1.6 | 1.75 | met |
| three sigma at 50 fF | at most 1.5 | 0.1 | fF | tt, 3sigma of 3 samples | 0.04 | 0.1 | met |
| every sample at 50 fF | at least -1.5, at most 1.5 | 0.08 | fF | tt sample 3 | 0.06 | 0.08 | met |
| predicted I_DUT | at most 5 | 0.85399 | % | ss temp=27 vdd=3.3 | 0.27312 | 0.85399 | met |
| predicted C_eff | at most 10 | 2.9412 | % | ss temp=27 vdd=3.3 | 2.5 | 2.9412 | met |
| area | at most 2500 | 1000.5 | um2 | the bounding box of cbcm_pair | 1000.5 | 1000.5 | met (stretch) |
| ring error | at most 5 |  | % |  |  |  | not measured (stretch) |
| lead gap at 10 fF | at least -0.2, at most 0.2 | 0.03 | fF | ss temp=27 vdd=3.3 | -0.01 | 0.03 | met |
