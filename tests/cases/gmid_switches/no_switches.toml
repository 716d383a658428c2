# a record without switch tables
[comparator]
offset_v = 0.005
