# Bench failures

- **Whole-chain raw file of 290 MB.** The chain bench first saved every vector, about 800 of
  them with the devices' inner nodes, over 45,000 time points. It now saves only the IF
  outputs, the RF source, the supply current and the collector and emitter of every HBT,
  about 10 MB. `python3 -m bermix.chain --update-deck` writes that list from the cells, and a
  test fails when the committed list is stale.
- **Top level parsed twice.** signoff writes the included top level into the deck it runs,
  so the post script first walked the inner instances of bermix as if they stood at the top
  and looked for nodes that do not exist. It now reads only instances outside every
  `.subckt`.
- **Noise bench saw one cell.** A command bench gets only the cells it names, so the first
  noise run found no bias cell. The bench now names lna, balun, mixer, if_amp and bias.
- **Chain probes named after the schematic.** Once the core is simulated as its extraction,
  its inner nets are flat (xmixer_quadp in place of xmixer.quadp), and signoff renames probes
  only in decks that instantiate the extracted cell themselves. The chain reaches the core
  through the top level, so its saved nodes and HBT list would have named nets that do not
  exist. The chain is now a command bench (bermix/chain.py) that writes its deck around the
  netlist that signoff simulates and takes the saved nodes and the HBT list from it. The
  tests cover both namings and run one operating point whose saved nodes must all be in the
  raw file.
