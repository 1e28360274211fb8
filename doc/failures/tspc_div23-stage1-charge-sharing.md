# tspc_div23: the last cell ignored P2 (charge sharing in stage 1)

Seen: three cells with ckgate and retime on an ideal 2.0 GHz CK at tt (debug
deck under build/): modulus 15 came out as 11 and 13 as 9, i.e. the last
cell (MODIN tied high) never divided by 3; its stage-1 node xq sat near
0.5 V while CKIN was high, and yq drooped, so Q fell on a falling clock edge.

Cause: the stage-1 pull-up had the clock pmos at the VREG end and the
4-high swallow stack (P, MODIN, MODOUT) next to xq. While CKIN was high the
stack's inner nodes, left at VREG, shared their charge onto xq as soon as
MODOUT fell, lifting xq to 0.5 V and discharging yq through stage 2.

Fix: the clock pmos sits next to the stage-1 output in every TSPC flop of
the path (tspc_div23 both flops, retime both flops, mod_reg rank 1), so no
inner node reaches the output node while the clock is high.
