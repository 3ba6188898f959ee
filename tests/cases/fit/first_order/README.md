# First-order model cases

These files stand in for the outputs of `pifan fit` and the prove steps that `pifan report first-order` reads, in the form that each step writes. They were written for the tests, and no run made them.

| File | Contents |
|---|---|
| `first_order.json` | the fit file of flavours L and R, whose figures round up at some of the printed digits (R tp0 1.90762 ps prints 1.908) |
| `garbled.json` | the first 1500 characters of `first_order.json`, which is not JSON |
| `prove_fit.json` | a proof of fit run `fit-case` that keeps both fits of R and the fanout fit of L, and leaves out the supply fit of L |
| `prove_solver.json`, `prove_chain.json`, `chain_model.json` | one row each, for the other sections of the report |
