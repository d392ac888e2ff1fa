# both licon of the p tap removed; the finding lies on the p tap that lost them
cell = "tapvpwrvgnd_1"
command = ["grid", "lefdiff", "wells", "rails", "all"]
findings = [
    "wells tapvpwrvgnd_1 (0.23, 0.885) the tap cell has no licon on its psdm tap (0.145, 0.51)-(0.315, 1.26), so no tap distance can be measured",
    "wells tapvpwrvgnd_1 (0.23, 0.885) the tap cell has no licon on its psdm tap (0.145, 0.51)-(0.315, 1.26), so no tap distance can be measured",
]

[[edit]]
action = "remove"
layer = "licon1"
select = [0.145, 0.6, 0.315, 1.2]
