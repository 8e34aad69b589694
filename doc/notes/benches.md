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
