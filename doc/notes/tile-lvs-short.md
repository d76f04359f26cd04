# Storage nodes shorted in the first tile layout

## What we saw
The first extraction of the drawn tile (`signoff extract signoff/botkeep_tile.toml botkeep_tile`) failed LVS with the ports strike_q and strike_qb shorted. Every cell's MIM had both plates on one net, and every pull-down had its drain on its own gate.

## Cause
The contact that joins the qb cross-coupling wire to the qb storage node was placed at x = 1.5875 um instead of 2.5875 um. It landed on the q gate strip of the qb half, so metal1 joined q and qb in every cell.

## Fix
The contact now sits on the qb node's local interconnect at x = 2.5875 um. The extraction then matched 270 devices and 21 ports.
