# Trim steps on mismatch samples

The largest frequency step of the trim decides whether a die can always be trimmed to within 1 % of 10 MHz. We sweep all 32 codes at 1.8 V and 27 C on the 20 fixed mismatch samples, at tt and with the ff_hot corner's models, on the extracted layout. The specification allows 2 % at any step, and the design aims at mean plus three sigma of each die's largest step of at most 1.8 %. The sign-off run holds every sample to 2 % at the carry transitions alone (row trim_step_mismatch of the trim bench), because the full sweep is too long for CI.

| Corner | Samples | Smallest | Largest | Mean | Sigma | Mean plus three sigma | Budget |
|---|---|---|---|---|---|---|---|
| tt | 20 | 1.513 % | 1.660 % | 1.557 % | 0.043 % | 1.687 % | met (1.8 %) |
| ff_hot | 20 | 1.541 % | 1.681 % | 1.585 % | 0.043 % | 1.714 % | met (1.8 %) |

## Samples

| Corner | Sample | Largest step | From code | f(code 0) | f(code 31) | Span |
|---|---|---|---|---|---|---|
| tt | 1 | 1.559 % | 1 to 2 | 11.678 MHz | 8.178 MHz | 1.4279 |
| tt | 2 | 1.535 % | 0 to 1 | 11.805 MHz | 8.263 MHz | 1.4287 |
| tt | 3 | 1.528 % | 1 to 2 | 11.632 MHz | 8.164 MHz | 1.4248 |
| tt | 4 | 1.560 % | 0 to 1 | 11.596 MHz | 8.133 MHz | 1.4258 |
| tt | 5 | 1.516 % | 1 to 2 | 11.647 MHz | 8.129 MHz | 1.4328 |
| tt | 6 | 1.546 % | 0 to 1 | 11.685 MHz | 8.180 MHz | 1.4285 |
| tt | 7 | 1.638 % | 0 to 1 | 11.671 MHz | 8.172 MHz | 1.4282 |
| tt | 8 | 1.521 % | 3 to 4 | 11.833 MHz | 8.273 MHz | 1.4304 |
| tt | 9 | 1.533 % | 0 to 1 | 11.774 MHz | 8.223 MHz | 1.4318 |
| tt | 10 | 1.513 % | 0 to 1 | 11.746 MHz | 8.228 MHz | 1.4276 |
| tt | 11 | 1.554 % | 0 to 1 | 11.735 MHz | 8.224 MHz | 1.4268 |
| tt | 12 | 1.660 % | 1 to 2 | 11.717 MHz | 8.204 MHz | 1.4282 |
| tt | 13 | 1.561 % | 1 to 2 | 11.650 MHz | 8.146 MHz | 1.4302 |
| tt | 14 | 1.625 % | 1 to 2 | 11.696 MHz | 8.167 MHz | 1.4320 |
| tt | 15 | 1.611 % | 0 to 1 | 11.767 MHz | 8.228 MHz | 1.4301 |
| tt | 16 | 1.560 % | 0 to 1 | 11.632 MHz | 8.143 MHz | 1.4284 |
| tt | 17 | 1.556 % | 0 to 1 | 11.759 MHz | 8.214 MHz | 1.4316 |
| tt | 18 | 1.528 % | 1 to 2 | 11.716 MHz | 8.204 MHz | 1.4281 |
| tt | 19 | 1.528 % | 0 to 1 | 11.699 MHz | 8.154 MHz | 1.4347 |
| tt | 20 | 1.513 % | 1 to 2 | 11.731 MHz | 8.233 MHz | 1.4249 |
| ff_hot | 1 | 1.590 % | 1 to 2 | 13.584 MHz | 9.443 MHz | 1.4386 |
| ff_hot | 2 | 1.559 % | 0 to 1 | 13.711 MHz | 9.525 MHz | 1.4394 |
| ff_hot | 3 | 1.556 % | 1 to 2 | 13.530 MHz | 9.424 MHz | 1.4358 |
| ff_hot | 4 | 1.589 % | 0 to 1 | 13.496 MHz | 9.393 MHz | 1.4368 |
| ff_hot | 5 | 1.548 % | 1 to 2 | 13.543 MHz | 9.386 MHz | 1.4430 |
| ff_hot | 6 | 1.578 % | 0 to 1 | 13.584 MHz | 9.440 MHz | 1.4390 |
| ff_hot | 7 | 1.677 % | 0 to 1 | 13.569 MHz | 9.429 MHz | 1.4390 |
| ff_hot | 8 | 1.541 % | 1 to 2 | 13.762 MHz | 9.551 MHz | 1.4409 |
| ff_hot | 9 | 1.566 % | 0 to 1 | 13.677 MHz | 9.484 MHz | 1.4421 |
| ff_hot | 10 | 1.546 % | 0 to 1 | 13.672 MHz | 9.508 MHz | 1.4380 |
| ff_hot | 11 | 1.583 % | 0 to 1 | 13.637 MHz | 9.487 MHz | 1.4374 |
| ff_hot | 12 | 1.681 % | 1 to 2 | 13.630 MHz | 9.474 MHz | 1.4386 |
| ff_hot | 13 | 1.574 % | 1 to 2 | 13.534 MHz | 9.396 MHz | 1.4404 |
| ff_hot | 14 | 1.649 % | 1 to 2 | 13.596 MHz | 9.427 MHz | 1.4424 |
| ff_hot | 15 | 1.637 % | 0 to 1 | 13.659 MHz | 9.483 MHz | 1.4402 |
| ff_hot | 16 | 1.589 % | 0 to 1 | 13.523 MHz | 9.395 MHz | 1.4393 |
| ff_hot | 17 | 1.588 % | 0 to 1 | 13.670 MHz | 9.483 MHz | 1.4415 |
| ff_hot | 18 | 1.550 % | 1 to 2 | 13.617 MHz | 9.467 MHz | 1.4384 |
| ff_hot | 19 | 1.565 % | 0 to 1 | 13.588 MHz | 9.405 MHz | 1.4448 |
| ff_hot | 20 | 1.542 % | 1 to 2 | 13.660 MHz | 9.516 MHz | 1.4354 |

## Runs

`make mismatch-steps` made these figures on revision f99e3bf between 2026-12-26 09:44 UTC and 2026-12-26 10:33 UTC. It copies signoff/tunrosc.toml to build/mismatch_steps/tunrosc.toml with one more row, which puts the steps bench on 20 samples, and runs:

    signoff sim build/mismatch_steps/tunrosc.toml steps --corner tt --samples 20 -j 5 --out build/mismatch_steps/tt
    signoff sim build/mismatch_steps/tunrosc.toml steps --corner ff_hot --samples 20 -j 5 --out build/mismatch_steps/ff_hot
