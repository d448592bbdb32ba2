* FORCED CODE AND TRIM LOAD UNUSED
rovr ovr_en 0 1k
roc7 oc7 0 1k
roc6 oc6 0 1k
roc5 oc5 0 1k
roc4 oc4 0 1k
roc3 oc3 0 1k
roc2 oc2 0 1k
roc1 oc1 0 1k
roc0 oc0 0 1k
rtld trim_ld 0 1k
rti8 ti8 0 1k
rti7 ti7 0 1k
rti6 ti6 0 1k
rti5 ti5 0 1k
rti4 ti4 0 1k
rti3 ti3 0 1k
rti2 ti2 0 1k
rti1 ti1 0 1k
rti0 ti0 0 1k
