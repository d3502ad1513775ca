# Trim steps on mismatch samples

The largest frequency step of the trim decides whether a die can always be trimmed to within 1 % of 10 MHz. We sweep all 32 codes at 1.8 V and 27 C on the 20 fixed mismatch samples, at tt and with the ff_hot corner's models, on the extracted layout. The specification allows 2 % at any step, and the design aims at mean plus three sigma of each die's largest step of at most 1.8 %. The sign-off run holds every sample to 2 % at the carry transitions alone (row trim_step_mismatch of the trim bench), because the full sweep is too long for CI.

| Corner | Samples | Smallest | Largest | Mean | Sigma | Mean plus three sigma | Budget |
|---|---|---|---|---|---|---|---|
| tt | 20 | 1.487 % | 1.598 % | 1.541 % | 0.032 % | 1.638 % | met (1.8 %) |
| ff_hot | 20 | 1.519 % | 1.633 % | 1.569 % | 0.033 % | 1.669 % | met (1.8 %) |

## Samples

| Corner | Sample | Largest step | From code | f(code 0) | f(code 31) | Span |
|---|---|---|---|---|---|---|
| tt | 1 | 1.487 % | 0 to 1 | 12.046 MHz | 8.489 MHz | 1.4190 |
| tt | 2 | 1.598 % | 0 to 1 | 12.207 MHz | 8.584 MHz | 1.4220 |
| tt | 3 | 1.545 % | 0 to 1 | 11.960 MHz | 8.439 MHz | 1.4172 |
| tt | 4 | 1.533 % | 0 to 1 | 11.987 MHz | 8.438 MHz | 1.4206 |
| tt | 5 | 1.596 % | 0 to 1 | 11.994 MHz | 8.421 MHz | 1.4244 |
| tt | 6 | 1.584 % | 1 to 2 | 12.125 MHz | 8.529 MHz | 1.4217 |
| tt | 7 | 1.518 % | 0 to 1 | 12.097 MHz | 8.530 MHz | 1.4183 |
| tt | 8 | 1.511 % | 0 to 1 | 12.111 MHz | 8.512 MHz | 1.4228 |
| tt | 9 | 1.562 % | 1 to 2 | 12.208 MHz | 8.561 MHz | 1.4261 |
| tt | 10 | 1.561 % | 1 to 2 | 12.025 MHz | 8.442 MHz | 1.4245 |
| tt | 11 | 1.534 % | 0 to 1 | 12.059 MHz | 8.467 MHz | 1.4243 |
| tt | 12 | 1.525 % | 1 to 2 | 12.120 MHz | 8.542 MHz | 1.4188 |
| tt | 13 | 1.563 % | 0 to 1 | 12.100 MHz | 8.504 MHz | 1.4228 |
| tt | 14 | 1.511 % | 1 to 2 | 12.042 MHz | 8.485 MHz | 1.4192 |
| tt | 15 | 1.538 % | 1 to 2 | 12.111 MHz | 8.528 MHz | 1.4201 |
| tt | 16 | 1.511 % | 0 to 1 | 12.011 MHz | 8.464 MHz | 1.4191 |
| tt | 17 | 1.548 % | 1 to 2 | 12.063 MHz | 8.510 MHz | 1.4175 |
| tt | 18 | 1.500 % | 1 to 2 | 12.119 MHz | 8.508 MHz | 1.4245 |
| tt | 19 | 1.517 % | 1 to 2 | 12.050 MHz | 8.486 MHz | 1.4200 |
| tt | 20 | 1.579 % | 0 to 1 | 12.144 MHz | 8.568 MHz | 1.4173 |
| ff_hot | 1 | 1.519 % | 0 to 1 | 14.009 MHz | 9.798 MHz | 1.4297 |
| ff_hot | 2 | 1.628 % | 0 to 1 | 14.181 MHz | 9.898 MHz | 1.4328 |
| ff_hot | 3 | 1.577 % | 0 to 1 | 13.913 MHz | 9.740 MHz | 1.4283 |
| ff_hot | 4 | 1.565 % | 0 to 1 | 13.945 MHz | 9.742 MHz | 1.4315 |
| ff_hot | 5 | 1.633 % | 0 to 1 | 13.936 MHz | 9.713 MHz | 1.4349 |
| ff_hot | 6 | 1.606 % | 1 to 2 | 14.080 MHz | 9.829 MHz | 1.4324 |
| ff_hot | 7 | 1.548 % | 0 to 1 | 14.069 MHz | 9.843 MHz | 1.4294 |
| ff_hot | 8 | 1.550 % | 0 to 1 | 14.071 MHz | 9.815 MHz | 1.4335 |
| ff_hot | 9 | 1.587 % | 1 to 2 | 14.178 MHz | 9.870 MHz | 1.4364 |
| ff_hot | 10 | 1.588 % | 1 to 2 | 13.969 MHz | 9.735 MHz | 1.4349 |
| ff_hot | 11 | 1.569 % | 0 to 1 | 14.014 MHz | 9.767 MHz | 1.4348 |
| ff_hot | 12 | 1.550 % | 1 to 2 | 14.102 MHz | 9.865 MHz | 1.4295 |
| ff_hot | 13 | 1.598 % | 0 to 1 | 14.051 MHz | 9.805 MHz | 1.4330 |
| ff_hot | 14 | 1.538 % | 1 to 2 | 14.000 MHz | 9.790 MHz | 1.4300 |
| ff_hot | 15 | 1.556 % | 1 to 2 | 14.074 MHz | 9.836 MHz | 1.4308 |
| ff_hot | 16 | 1.542 % | 0 to 1 | 13.972 MHz | 9.769 MHz | 1.4302 |
| ff_hot | 17 | 1.571 % | 1 to 2 | 14.027 MHz | 9.821 MHz | 1.4282 |
| ff_hot | 18 | 1.522 % | 1 to 2 | 14.071 MHz | 9.807 MHz | 1.4348 |
| ff_hot | 19 | 1.536 % | 1 to 2 | 14.006 MHz | 9.788 MHz | 1.4309 |
| ff_hot | 20 | 1.607 % | 0 to 1 | 14.125 MHz | 9.889 MHz | 1.4284 |

## Runs

`make mismatch-steps` made these figures on revision 02035ab between 2026-12-26 07:53 UTC and 2026-12-26 08:33 UTC. It copies signoff/tunrosc.toml to build/mismatch_steps/tunrosc.toml with one more row, which puts the steps bench on 20 samples, and runs:

    signoff sim build/mismatch_steps/tunrosc.toml steps --corner tt --samples 20 -j 5 --out build/mismatch_steps/tt
    signoff sim build/mismatch_steps/tunrosc.toml steps --corner ff_hot --samples 20 -j 5 --out build/mismatch_steps/ff_hot
