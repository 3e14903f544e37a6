# Trim yield from the model

Written by `make yield` (`python3 -m model.trimyield`, model/trimyield.py) on 2026-12-24, tree at commit 4c916dd; it took 29.1 minutes.

Each corner's model parameters (model/threshold.py) come from the block simulations of the model bench at 0, 27 and 70 C, on the extracted por_vstack, with the header and cells that `signoff sim` wrote for the bench at that corner. The spreads come from a mismatch run of the same blocks: 30 samples, each the corner's header with the kit's mismatch switch on (MC_MM_SWITCH = 1) and `.option seed` = 1 to 30, as signoff writes a sample's header. Every block deck instantiates por_bmref and por_vstack first, so one seed is one die in all of them and at all three temperatures. 1000 dies a corner are drawn (numpy, seed 20240601 plus the corner's index) from a normal distribution about the nominal parameters with the samples' covariance, all temperatures in one vector. Each die is trimmed by the production search on the model (VDD held at 1.475 V, 27 C: a bit is kept when the held threshold is at or below it), then its rising and falling thresholds on 1 ms ramps (0 to 1.98 V) are taken at 0, 27 and 70 C, with the nominal ramp term at each temperature. A die counts inside a window only if its threshold is inside at all three temperatures.

| corner | dies | inside 1.35 to 1.60 V | inside 1.45 to 1.55 V | hysteresis 60 to 200 mV | codes | V_rise at 0 C (V) | at 27 C (V) | at 70 C (V) | hysteresis (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt, drawn | 1000 | 100.0 % | 15.3 % | 100.0 % | 3 to 11 | 1.4886 to 1.5140 | 1.4627 to 1.4873 | 1.4222 to 1.4635 | 98.3 to 133.8 |
| tt, the 30 samples | 30 | 100.0 % | 16.7 % | 100.0 % | 5 to 10 | 1.4909 to 1.5129 | 1.4643 to 1.4862 | 1.4255 to 1.4598 | 100.5 to 129.9 |
| tt, the 30 samples, V_GS as an offset | 30 | 100.0 % | 16.7 % | 100.0 % | 5 to 10 | 1.4905 to 1.5128 | 1.4641 to 1.4861 | 1.4253 to 1.4597 | 100.6 to 130.0 |
| ss_cold, drawn | 1000 | 100.0 % | 10.6 % | 100.0 % | 3 to 10 | 1.4913 to 1.5176 | 1.4630 to 1.4886 | 1.4191 to 1.4616 | 98.8 to 134.1 |
| ss_cold, the 30 samples | 30 | 100.0 % | 13.3 % | 100.0 % | 4 to 9 | 1.4942 to 1.5143 | 1.4673 to 1.4877 | 1.4259 to 1.4538 | 100.5 to 131.0 |
| ss_cold, the 30 samples, V_GS as an offset | 30 | 100.0 % | 10.0 % | 100.0 % | 4 to 9 | 1.4941 to 1.5142 | 1.4670 to 1.4879 | 1.4257 to 1.4538 | 100.6 to 131.0 |
| ff_hot, drawn | 1000 | 100.0 % | 17.0 % | 100.0 % | 4 to 11 | 1.4857 to 1.5118 | 1.4606 to 1.4859 | 1.4211 to 1.4634 | 98.0 to 130.7 |
| ff_hot, the 30 samples | 30 | 100.0 % | 13.3 % | 100.0 % | 5 to 10 | 1.4889 to 1.5086 | 1.4616 to 1.4842 | 1.4231 to 1.4558 | 99.6 to 127.5 |
| ff_hot, the 30 samples, V_GS as an offset | 30 | 100.0 % | 13.3 % | 100.0 % | 5 to 10 | 1.4889 to 1.5081 | 1.4616 to 1.4842 | 1.4233 to 1.4557 | 99.8 to 127.5 |

Nominal die (no mismatch) and the spread of the drawn dies, mean ± σ:

| corner | nominal code | nominal V_rise at 0 / 27 / 70 C (V) | drawn V_rise at 0 / 27 / 70 C (V) | samples' V_rise at 27 C (V) |
|---|---|---|---|---|
| tt | 6 | 1.4916 / 1.4656 / 1.4297 | 1.5008 ± 6.2 mV / 1.4756 ± 6.6 mV / 1.4410 ± 8.2 mV | 1.4760 ± 6.6 mV |
| ss_cold | 6 | 1.5129 / 1.4866 / 1.4502 | 1.5039 ± 6.2 mV / 1.4769 ± 6.6 mV / 1.4395 ± 8.1 mV | 1.4775 ± 6.3 mV |
| ff_hot | 7 | 1.4953 / 1.4711 / 1.4380 | 1.4975 ± 6.4 mV / 1.4736 ± 6.8 mV / 1.4411 ± 8.2 mV | 1.4748 ± 6.8 mV |

Each sample's V_GS curve is carried into the draw as the nominal curve moved by one offset, and its I_t at the nominal reference supply; the offset leaves each sample's curve within 1.86 mV (tt), 1.82 mV (ss_cold), 1.90 mV (ff_hot) over 0.7 to 1.4 times I_t and 0.1 to 1.3 V of source. The rows 'V_GS as an offset' are the samples themselves in that form, beside their own fits.

The runs:

- tt: `signoff sim -j 1 --samples 0 --out build/yield/tt/bench signoff/andonreset.toml model --corner tt` (model against the macro: vrise_err_mv = 1.53), then our block decks on its header and cells
- ss_cold: `signoff sim -j 1 --samples 0 --out build/yield/ss_cold/bench signoff/andonreset.toml model --corner ss_cold` (model against the macro: vrise_err_mv = 1.07), then our block decks on its header and cells
- ff_hot: `signoff sim -j 1 --samples 0 --out build/yield/ff_hot/bench signoff/andonreset.toml model --corner ff_hot` (model against the macro: vrise_err_mv = 1.07), then our block decks on its header and cells

## The model beside the transistors' own mismatch samples

The project's trim bench with mismatch at tt (`signoff sim -j 2 --samples 20 --out build/yield/trim_mc signoff/andonreset.toml trim --corner tt`: the production search on the whole macro, then 1 ms ramps at 0, 27 and 70 C) draws its sample k with `.option seed` = k too, and its decks place por_bmref and por_vstack first, so its sample k is the model's sample k. The same code in 15 of 20 samples; the model's rising threshold within 19.8 mV of the transistors' at every temperature.

| sample | code, transistors | code, model | V_rise at 0 C, transistors / model (V) | at 27 C | at 70 C |
|---|---|---|---|---|---|
| 1 | 6 | 5 | 1.4996 / 1.5038 | 1.4737 / 1.4759 | 1.4380 / 1.4376 |
| 2 | 5 | 5 | 1.5054 / 1.5087 | 1.4779 / 1.4806 | 1.4388 / 1.4415 |
| 3 | 6 | 6 | 1.5030 / 1.4909 | 1.4769 / 1.4647 | 1.4409 / 1.4284 |
| 4 | 5 | 5 | 1.4884 / 1.4965 | 1.4606 / 1.4689 | 1.4224 / 1.4305 |
| 5 | 6 | 6 | 1.4993 / 1.5029 | 1.4730 / 1.4774 | 1.4381 / 1.4421 |
| 6 | 7 | 7 | 1.5035 / 1.4936 | 1.4791 / 1.4690 | 1.4449 / 1.4353 |
| 7 | 7 | 7 | 1.4869 / 1.4938 | 1.4620 / 1.4694 | 1.4293 / 1.4361 |
| 8 | 5 | 6 | 1.4964 / 1.4972 | 1.4685 / 1.4711 | 1.4300 / 1.4353 |
| 9 | 6 | 6 | 1.4956 / 1.4926 | 1.4689 / 1.4665 | 1.4330 / 1.4303 |
| 10 | 7 | 7 | 1.4979 / 1.5106 | 1.4739 / 1.4859 | 1.4403 / 1.4522 |
| 11 | 7 | 6 | 1.5077 / 1.4992 | 1.4828 / 1.4730 | 1.4488 / 1.4369 |
| 12 | 5 | 5 | 1.4948 / 1.5129 | 1.4667 / 1.4852 | 1.4292 / 1.4473 |
| 13 | 5 | 5 | 1.4889 / 1.4921 | 1.4610 / 1.4643 | 1.4225 / 1.4255 |
| 14 | 7 | 7 | 1.5016 / 1.5021 | 1.4763 / 1.4777 | 1.4433 / 1.4442 |
| 15 | 9 | 10 | 1.4903 / 1.5059 | 1.4689 / 1.4862 | 1.4400 / 1.4598 |
| 16 | 5 | 5 | 1.4949 / 1.5019 | 1.4670 / 1.4741 | 1.4284 / 1.4355 |
| 17 | 6 | 7 | 1.4891 / 1.5008 | 1.4630 / 1.4764 | 1.4275 / 1.4431 |
| 18 | 6 | 6 | 1.4974 / 1.5026 | 1.4710 / 1.4766 | 1.4355 / 1.4409 |
| 19 | 8 | 8 | 1.5037 / 1.5072 | 1.4805 / 1.4843 | 1.4490 / 1.4533 |
| 20 | 6 | 6 | 1.4976 / 1.5000 | 1.4713 / 1.4741 | 1.4354 / 1.4383 |
