Planted faults, each a patch that signoff applies to a copy of the project. `logic_counter_wraps.patch` lets the shared counter wrap below code 0; the logic bench catches it. The other three faults of the specification are on signoff/pending.
