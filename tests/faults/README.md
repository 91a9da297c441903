Planted faults, each a patch that signoff applies to a copy of the project.

| Patch | Fault | Caught by |
|---|---|---|
| `logic_counter_wraps.patch` | the shared counter wraps below code 0 | logic bench (row logic_bench) |
| `zq_reference_high.patch` | the upper half of the ZQ comparator's reference divider drawn at the input resistor's length | model bench (row training_clean) |

The other two faults of the specification are on signoff/pending.
