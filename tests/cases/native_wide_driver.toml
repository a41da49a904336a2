# A [native] record whose native M5 of 10/0.5 um would need its gate below the tables' -0.3 V at 125 C.

[native]
margin = 0.05

[native.stack]
tail = {device = "pfet_01v8_lvt", w = 4.0, l = 2.0, nf = 10, current_ua = 1.0}
input = {device = "pfet_01v8_lvt", w = 4.0, l = 1.0, nf = 10, current_ua = 0.5}
cascode = {device = "pfet_01v8_lvt", w = 2.0, l = 0.5, nf = 5, current_ua = 0.5}
load_cascode = {device = "nfet_01v8_lvt", w = 4.0, l = 0.5, nf = 10, current_ua = 0.75}
load = {device = "nfet_01v8_lvt", w = 1.0, l = 4.0, nf = 1, current_ua = 0.75}
driver = {device = "nfet_01v8_lvt", w = 2.0, l = 0.5, nf = 5, current_ua = 3.0}

[native.places.driver]
about = "M5 with a native device of the planned size"
kind = "stack"
role = "driver"
native = {w = 2.0, l = 0.5, nf = 5}
