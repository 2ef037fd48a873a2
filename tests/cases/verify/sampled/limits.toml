[[spec]]
name = "comparator_offset_k1"
figure = "offset.k1_mv"
samples = 3
