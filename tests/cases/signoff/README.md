# Signoff configurations with one fault each

The signoff list test compares these with the CI sample's flow configurations (`configs/ci.toml`, `configs/ci_ss.toml` and `configs/ci_ff.toml`). Each configuration is named as the one it stands for, in a folder of its own, because its file name is the name that its pending keys start with.

| File | Fault |
|---|---|
| `mixed/pifan_ci.toml` | one configuration for the samples of all three corners, whose cells differ by corner, so each corner leaves cells out |
| `ss_unread/pifan_ci_corners.toml` | the ss corner's `lib` list is empty, so the ss library of R is read by no corner |
| `broken/pifan_ci_corners.toml` | INVx4_ASAP7_75t_R is left out of `[library] cells`, the ff corner has no `lib`, and a corner `ss_cold` at 0.63 V and 25 C is named and heated as no kit corner is |
| `shifted/pifan_ci_corners.toml` | the ff corner is declared at 0.78 V, 10 mV above the specification's supply |
| `pending_empty` | a pending list with no row |
| `pending_ss_unread` | the row that the ss library of `ss_unread/pifan_ci_corners.toml` needs |
