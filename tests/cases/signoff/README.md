# Signoff configurations with one fault each

The signoff list test compares these with the CI sample's flow configurations (`configs/ci.toml`, `configs/ci_ss.toml` and `configs/ci_ff.toml`). Each configuration is named `pifan_ci.toml` in a folder of its own, because its file name is the name that its pending keys start with.

| File | Fault |
|---|---|
| `ss_unread/pifan_ci.toml` | the ss corner's `lib` list is empty, so the ss library of R is read by no corner |
| `broken/pifan_ci.toml` | INVx4_ASAP7_75t_R is left out of `[library] cells`, the ff corner has no `lib`, and a corner `ss_cold` at 0.63 V and 25 C is named and heated as no kit corner is |
| `pending_empty` | a pending list with no row |
| `pending_ss_unread` | the CI sample's rows of `signoff/pending`, and the row that the ss library of `ss_unread/pifan_ci.toml` needs |
