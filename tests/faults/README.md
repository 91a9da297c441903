Planted faults (patches applied to a copy by signoff). None yet; the four faults of the specification are on signoff/pending.
