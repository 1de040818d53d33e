# Supply pairs kept out of every fit for the proof, one table per family, each pair in the
# family's axis order. knoll/design.py refuses any training pair nearer to one of them than a
# quarter of the local lattice interval.

[shifters]
axes = ["VDDL", "VDDH"]
pairs = [[1.28, 1.72], [1.42, 1.80], [1.57, 1.88], [1.68, 1.70]]

[shifters_hl]
axes = ["VPWRIN", "VPWR"]
pairs = [[1.72, 1.30], [1.88, 1.52]]

[isolation]
axes = ["VPWR"]
pairs = [[1.28], [1.57], [1.72]]

