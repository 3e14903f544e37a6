# Trim yield from the model

Written by `make yield` (`python3 -m model.trimyield`, model/trimyield.py) on 2026-12-24, tree at commit 249e08f; it took 24.2 minutes.

Each corner's model parameters (model/threshold.py) come from the block simulations of the model bench at 0, 27 and 70 C, on the extracted por_vstack, with the header and cells that `signoff sim` wrote for the bench at that corner. The spreads come from a mismatch run of the same blocks: 30 samples, each the corner's header with the kit's mismatch switch on (MC_MM_SWITCH = 1) and `.option seed` = 1 to 30, as signoff writes a sample's header. Every block deck instantiates por_bmref and por_vstack first, so one seed is one die in all of them and at all three temperatures. 1000 dies a corner are drawn (numpy, seed 20240601 plus the corner's index) from a normal distribution about the nominal parameters with the samples' covariance, all temperatures in one vector. Each die is trimmed by the production search on the model (VDD held at 1.475 V, 27 C: a bit is kept when the held threshold is at or below it), then its rising and falling thresholds on 1 ms ramps (0 to 1.98 V) are taken at 0, 27 and 70 C, with the nominal ramp term at each temperature. A die counts inside a window only if its threshold is inside at all three temperatures.

| corner | dies | inside 1.35 to 1.60 V | inside 1.45 to 1.55 V | hysteresis 60 to 200 mV | codes | V_rise at 0 C (V) | at 27 C (V) | at 70 C (V) | hysteresis (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt, drawn | 1000 | 100.0 % | 10.6 % | 100.0 % | 6 to 11 | 1.4887 to 1.5131 | 1.4621 to 1.4867 | 1.4216 to 1.4583 | 100.8 to 129.9 |
| tt, the 30 samples | 30 | 100.0 % | 6.7 % | 100.0 % | 6 to 9 | 1.4905 to 1.5110 | 1.4624 to 1.4841 | 1.4226 to 1.4506 | 104.7 to 127.4 |
| tt, the 30 samples, V_GS as an offset | 30 | 100.0 % | 6.7 % | 100.0 % | 6 to 9 | 1.4901 to 1.5116 | 1.4622 to 1.4847 | 1.4224 to 1.4508 | 104.9 to 127.3 |
| ss_cold, drawn | 1000 | 100.0 % | 14.2 % | 100.0 % | 5 to 11 | 1.4914 to 1.5148 | 1.4648 to 1.4887 | 1.4241 to 1.4609 | 99.3 to 129.8 |
| ss_cold, the 30 samples | 30 | 100.0 % | 16.7 % | 100.0 % | 6 to 9 | 1.4925 to 1.5146 | 1.4657 to 1.4881 | 1.4262 to 1.4548 | 103.6 to 126.4 |
| ss_cold, the 30 samples, V_GS as an offset | 30 | 100.0 % | 16.7 % | 100.0 % | 6 to 9 | 1.4932 to 1.5143 | 1.4648 to 1.4880 | 1.4245 to 1.4547 | 103.7 to 126.4 |
| ff_hot, drawn | 1000 | 100.0 % | 5.3 % | 100.0 % | 6 to 10 | 1.4865 to 1.5111 | 1.4596 to 1.4850 | 1.4202 to 1.4556 | 102.4 to 130.4 |
| ff_hot, the 30 samples | 30 | 100.0 % | 0.0 % | 100.0 % | 7 to 9 | 1.4870 to 1.5087 | 1.4600 to 1.4814 | 1.4225 to 1.4494 | 105.6 to 127.6 |
| ff_hot, the 30 samples, V_GS as an offset | 30 | 100.0 % | 3.3 % | 100.0 % | 7 to 9 | 1.4869 to 1.5086 | 1.4598 to 1.4846 | 1.4224 to 1.4528 | 105.8 to 127.7 |

Nominal die (no mismatch) and the spread of the drawn dies, mean ± σ:

| corner | nominal code | nominal V_rise at 0 / 27 / 70 C (V) | drawn V_rise at 0 / 27 / 70 C (V) | samples' V_rise at 27 C (V) |
|---|---|---|---|---|
| tt | 8 | 1.5032 / 1.4779 / 1.4432 | 1.5007 ± 6.3 mV / 1.4752 ± 6.7 mV / 1.4401 ± 7.8 mV | 1.4746 ± 6.9 mV |
| ss_cold | 8 | 1.5097 / 1.4843 / 1.4492 | 1.5030 ± 6.0 mV / 1.4771 ± 6.4 mV / 1.4411 ± 7.6 mV | 1.4763 ± 7.2 mV |
| ff_hot | 8 | 1.4991 / 1.4739 / 1.4394 | 1.4981 ± 6.4 mV / 1.4728 ± 6.8 mV / 1.4381 ± 7.9 mV | 1.4718 ± 6.7 mV |

Each sample's V_GS curve is carried into the draw as the nominal curve moved by one offset, and its I_t at the nominal reference supply; the offset leaves each sample's curve within 1.47 mV (tt), 1.46 mV (ss_cold), 1.48 mV (ff_hot) over 0.7 to 1.4 times I_t and 0.1 to 1.3 V of source. The rows 'V_GS as an offset' are the samples themselves in that form, beside their own fits.

The runs:

- tt: `signoff sim -j 1 --samples 0 --out build/yield/tt/bench signoff/andonreset.toml model --corner tt` (model against the macro: vrise_err_mv = 1.14), then our block decks on its header and cells
- ss_cold: `signoff sim -j 1 --samples 0 --out build/yield/ss_cold/bench signoff/andonreset.toml model --corner ss_cold` (model against the macro: vrise_err_mv = 1.16), then our block decks on its header and cells
- ff_hot: `signoff sim -j 1 --samples 0 --out build/yield/ff_hot/bench signoff/andonreset.toml model --corner ff_hot` (model against the macro: vrise_err_mv = 1.05), then our block decks on its header and cells

## The model beside the transistors' own mismatch samples

The project's trim bench with mismatch at tt (`signoff sim -j 2 --samples 20 --out build/yield/trim_mc signoff/andonreset.toml trim --corner tt`: the production search on the whole macro, then 1 ms ramps at 0, 27 and 70 C) draws its sample k with `.option seed` = k too, and its decks place por_bmref and por_vstack first, so its sample k is the model's sample k. The same code in 20 of 20 samples; the model's rising threshold within 1.5 mV of the transistors' at every temperature.

| sample | code, transistors | code, model | V_rise at 0 C, transistors / model (V) | at 27 C | at 70 C |
|---|---|---|---|---|---|
| 1 | 9 | 9 | 1.5009 / 1.5019 | 1.4766 / 1.4776 | 1.4442 / 1.4448 |
| 2 | 7 | 7 | 1.5075 / 1.5091 | 1.4809 / 1.4817 | 1.4433 / 1.4439 |
| 3 | 6 | 6 | 1.4907 / 1.4911 | 1.4611 / 1.4624 | 1.4216 / 1.4226 |
| 4 | 7 | 7 | 1.5096 / 1.5110 | 1.4832 / 1.4841 | 1.4457 / 1.4470 |
| 5 | 8 | 8 | 1.4897 / 1.4905 | 1.4647 / 1.4656 | 1.4304 / 1.4313 |
| 6 | 8 | 8 | 1.5066 / 1.5075 | 1.4809 / 1.4822 | 1.4465 / 1.4479 |
| 7 | 8 | 8 | 1.5056 / 1.5071 | 1.4807 / 1.4818 | 1.4462 / 1.4474 |
| 8 | 8 | 8 | 1.4917 / 1.4924 | 1.4660 / 1.4669 | 1.4310 / 1.4319 |
| 9 | 7 | 7 | 1.4950 / 1.4957 | 1.4680 / 1.4685 | 1.4301 / 1.4307 |
| 10 | 7 | 7 | 1.4985 / 1.4992 | 1.4712 / 1.4719 | 1.4335 / 1.4344 |
| 11 | 8 | 8 | 1.4917 / 1.4929 | 1.4670 / 1.4675 | 1.4315 / 1.4327 |
| 12 | 9 | 9 | 1.5054 / 1.5063 | 1.4811 / 1.4820 | 1.4483 / 1.4493 |
| 13 | 7 | 7 | 1.5065 / 1.5073 | 1.4789 / 1.4802 | 1.4420 / 1.4428 |
| 14 | 8 | 8 | 1.4957 / 1.4968 | 1.4704 / 1.4717 | 1.4364 / 1.4371 |
| 15 | 9 | 9 | 1.5056 / 1.5062 | 1.4816 / 1.4827 | 1.4496 / 1.4506 |
| 16 | 6 | 6 | 1.4915 / 1.4921 | 1.4625 / 1.4634 | 1.4221 / 1.4232 |
| 17 | 8 | 8 | 1.5056 / 1.5065 | 1.4799 / 1.4813 | 1.4463 / 1.4470 |
| 18 | 8 | 8 | 1.4927 / 1.4940 | 1.4677 / 1.4686 | 1.4324 / 1.4337 |
| 19 | 8 | 8 | 1.5026 / 1.5034 | 1.4776 / 1.4784 | 1.4437 / 1.4442 |
| 20 | 8 | 8 | 1.5041 / 1.5052 | 1.4788 / 1.4800 | 1.4440 / 1.4453 |
