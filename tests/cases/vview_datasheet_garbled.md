# tunrosc datasheet
The fitted parameters and the model's agreement, from the model bench in the
full sign-off run on the extracted layout (each corner's set is also written to
model_parameters.spice in its run folder):

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| p0 | 81.886 | 94.1195 | 70.3747 | ns |
| a | 0.016569 | 0.016105 | 0.016847 | 1/code |
| b | -3.4071e-05 | -4.4492e-05 | -2.9567e-05 | 1/code^2 |
| v1 | -0.12533 | -0.20338 | -0.062035 | 1/V |
| v2 | 0.55199 | 0.65041 | 0.44797 | 1/V^2 |
| t1 | 0.0004396 | 0.00035373 | 0.00051616 | 1/K |
| t2 | 3.4686e-06 | n/a | 3.0487e-06 | 1/K^2 |
| x | 0.0019892 | 0.0023788 | 0.0015725 | 1/(V K) |
| cv | 0.0045089 | 0.0050085 | 0.0040462 | 1/(code V) |
