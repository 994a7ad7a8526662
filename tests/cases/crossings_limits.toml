kind = "models"

[[spec]]
name = "access_time"
about = "wordline rise to valid sense output"
figure = "access.t_access_ns"
unit = "ns"
max = 5.0

[[spec]]
name = "access_time_stretch"
figure = "access.t_access_ns"
unit = "ns"
max = 4.0
stretch = true

[[spec]]
name = "bitline_split"
figure = "access.split_v"
unit = "V"
min = 0

[[spec]]
name = "retention"
figure = "retention.errors"
max = 0

[[spec]]
name = "sa_offset_sigma"
figure = "offset.offset_v"
statistic = "sigma"
samples = 20
corners = ["tt", "ss_cold"]
max = 0.54

[[goal]]
figure = "split_over_offset_sigma"
value = "spec.bitline_split / spec.sa_offset_sigma"
min = 3
