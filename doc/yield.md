# Trim yield from the model

Written by `make yield` (`python3 -m model.trimyield`, model/trimyield.py) on 2026-12-25, tree at commit 16b34d7; it took 33.4 minutes.

Each corner's model parameters (model/threshold.py) come from the block simulations of the model bench at 0, 27 and 70 C, on the extracted por_vstack, with the header and cells that `signoff sim` wrote for the bench at that corner. The spreads come from a mismatch run of the same blocks: 30 samples, each the corner's header with the kit's mismatch switch on (MC_MM_SWITCH = 1) and `.option seed` = 1 to 30, as signoff writes a sample's header. Every block deck instantiates por_bmref and por_vstack first, so one seed is one die in all of them and at all three temperatures. 1000 dies a corner are drawn (numpy, seed 20240601 plus the corner's index) from a normal distribution about the nominal parameters with the samples' covariance, all temperatures in one vector. Each die is trimmed by the production search on the model (VDD held at 1.475 V, 27 C: a bit is kept when the held threshold is at or below it), then its rising and falling thresholds on 1 ms ramps (0 to 1.98 V) are taken at 0, 27 and 70 C, with the nominal ramp term at each temperature. A die counts inside a window only if its threshold is inside at all three temperatures.

| corner | dies | inside 1.35 to 1.60 V | inside 1.45 to 1.55 V | hysteresis 60 to 200 mV | codes | V_rise at 0 C (V) | at 27 C (V) | at 70 C (V) | hysteresis (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt, drawn | 1000 | 100.0 % | 21.1 % | 100.0 % | 4 to 10 | 1.4876 to 1.5126 | 1.4618 to 1.4866 | 1.4224 to 1.4602 | 99.9 to 133.4 |
| tt, the 30 samples | 30 | 100.0 % | 16.7 % | 100.0 % | 5 to 9 | 1.4896 to 1.5121 | 1.4626 to 1.4856 | 1.4256 to 1.4547 | 102.7 to 130.6 |
| tt, the 30 samples, V_GS as an offset | 30 | 100.0 % | 16.7 % | 100.0 % | 5 to 9 | 1.4891 to 1.5122 | 1.4621 to 1.4850 | 1.4252 to 1.4547 | 102.6 to 130.5 |
| ss_cold, drawn | 1000 | 100.0 % | 29.2 % | 100.0 % | 4 to 11 | 1.4897 to 1.5147 | 1.4650 to 1.4884 | 1.4247 to 1.4620 | 97.3 to 130.1 |
| ss_cold, the 30 samples | 30 | 100.0 % | 20.0 % | 100.0 % | 5 to 9 | 1.4919 to 1.5133 | 1.4671 to 1.4878 | 1.4314 to 1.4551 | 99.5 to 128.3 |
| ss_cold, the 30 samples, V_GS as an offset | 30 | 100.0 % | 20.0 % | 100.0 % | 5 to 9 | 1.4918 to 1.5131 | 1.4667 to 1.4878 | 1.4311 to 1.4551 | 99.4 to 128.3 |
| ff_hot, drawn | 1000 | 100.0 % | 7.7 % | 100.0 % | 4 to 9 | 1.4846 to 1.5111 | 1.4583 to 1.4845 | 1.4186 to 1.4557 | 103.2 to 133.7 |
| ff_hot, the 30 samples | 30 | 100.0 % | 6.7 % | 100.0 % | 4 to 8 | 1.4861 to 1.5099 | 1.4595 to 1.4825 | 1.4228 to 1.4526 | 106.0 to 131.7 |
| ff_hot, the 30 samples, V_GS as an offset | 30 | 100.0 % | 6.7 % | 100.0 % | 4 to 8 | 1.4865 to 1.5106 | 1.4597 to 1.4832 | 1.4226 to 1.4526 | 105.9 to 131.7 |

Nominal die (no mismatch) and the spread of the drawn dies, mean ± σ:

| corner | nominal code | nominal V_rise at 0 / 27 / 70 C (V) | drawn V_rise at 0 / 27 / 70 C (V) | samples' V_rise at 27 C (V) |
|---|---|---|---|---|
| tt | 7 | 1.5055 / 1.4816 / 1.4495 | 1.4995 ± 6.3 mV / 1.4752 ± 6.6 mV / 1.4425 ± 7.9 mV | 1.4756 ± 6.4 mV |
| ss_cold | 7 | 1.5027 / 1.4784 / 1.4456 | 1.5020 ± 6.0 mV / 1.4777 ± 6.3 mV / 1.4451 ± 7.6 mV | 1.4767 ± 6.1 mV |
| ff_hot | 6 | 1.4937 / 1.4683 / 1.4339 | 1.4968 ± 6.7 mV / 1.4716 ± 7.1 mV / 1.4375 ± 8.4 mV | 1.4720 ± 7.0 mV |

Each sample's V_GS curve is carried into the draw as the nominal curve moved by one offset, and its I_t at the nominal reference supply; the offset leaves each sample's curve within 1.89 mV (tt), 1.87 mV (ss_cold), 1.89 mV (ff_hot) over 0.7 to 1.4 times I_t and 0.1 to 1.3 V of source. The rows 'V_GS as an offset' are the samples themselves in that form, beside their own fits.

The runs:

- tt: `signoff sim -j 1 --samples 0 --out build/yield/tt/bench signoff/andonreset.toml model --corner tt` (model against the macro: vrise_err_mv = 1.31), then our block decks on its header and cells
- ss_cold: `signoff sim -j 1 --samples 0 --out build/yield/ss_cold/bench signoff/andonreset.toml model --corner ss_cold` (model against the macro: vrise_err_mv = 0.88), then our block decks on its header and cells
- ff_hot: `signoff sim -j 1 --samples 0 --out build/yield/ff_hot/bench signoff/andonreset.toml model --corner ff_hot` (model against the macro: vrise_err_mv = 1.42), then our block decks on its header and cells

## The model beside the transistors' own mismatch samples

The project's trim bench with mismatch at tt (`signoff sim -j 2 --samples 20 --out build/yield/trim_mc signoff/andonreset.toml trim --corner tt`: the production search on the whole macro, then 1 ms ramps at 0, 27 and 70 C) draws its sample k with `.option seed` = k too, and its decks place por_bmref and por_vstack first, so its sample k is the model's sample k. The same code in 13 of 20 samples; the model's rising threshold within 20.8 mV of the transistors' at every temperature.

| sample | code, transistors | code, model | V_rise at 0 C, transistors / model (V) | at 27 C | at 70 C |
|---|---|---|---|---|---|
| 1 | 5 | 6 | 1.4957 / 1.5041 | 1.4683 / 1.4784 | 1.4306 / 1.4439 |
| 2 | 6 | 6 | 1.5065 / 1.5040 | 1.4804 / 1.4781 | 1.4455 / 1.4430 |
| 3 | 6 | 6 | 1.4972 / 1.4988 | 1.4713 / 1.4732 | 1.4360 / 1.4385 |
| 4 | 6 | 6 | 1.4892 / 1.4900 | 1.4634 / 1.4647 | 1.4281 / 1.4300 |
| 5 | 6 | 6 | 1.5003 / 1.4993 | 1.4759 / 1.4742 | 1.4413 / 1.4402 |
| 6 | 7 | 7 | 1.4931 / 1.5029 | 1.4694 / 1.4788 | 1.4373 / 1.4464 |
| 7 | 7 | 7 | 1.4917 / 1.5094 | 1.4674 / 1.4856 | 1.4354 / 1.4536 |
| 8 | 6 | 7 | 1.4946 / 1.4967 | 1.4689 / 1.4726 | 1.4344 / 1.4402 |
| 9 | 6 | 6 | 1.4903 / 1.4949 | 1.4650 / 1.4693 | 1.4296 / 1.4343 |
| 10 | 6 | 7 | 1.4901 / 1.4944 | 1.4645 / 1.4702 | 1.4296 / 1.4376 |
| 11 | 7 | 8 | 1.4993 / 1.5048 | 1.4753 / 1.4824 | 1.4426 / 1.4528 |
| 12 | 5 | 5 | 1.4946 / 1.4903 | 1.4675 / 1.4632 | 1.4304 / 1.4263 |
| 13 | 5 | 6 | 1.4887 / 1.4980 | 1.4610 / 1.4724 | 1.4232 / 1.4376 |
| 14 | 7 | 7 | 1.4959 / 1.5030 | 1.4719 / 1.4792 | 1.4393 / 1.4471 |
| 15 | 9 | 9 | 1.5010 / 1.5010 | 1.4808 / 1.4805 | 1.4538 / 1.4533 |
| 16 | 5 | 5 | 1.4887 / 1.5018 | 1.4613 / 1.4745 | 1.4235 / 1.4369 |
| 17 | 6 | 7 | 1.4870 / 1.5039 | 1.4614 / 1.4801 | 1.4275 / 1.4482 |
| 18 | 7 | 8 | 1.4956 / 1.4952 | 1.4719 / 1.4727 | 1.4393 / 1.4429 |
| 19 | 8 | 8 | 1.5038 / 1.4998 | 1.4812 / 1.4776 | 1.4522 / 1.4481 |
| 20 | 7 | 7 | 1.4966 / 1.4952 | 1.4730 / 1.4713 | 1.4406 / 1.4390 |
