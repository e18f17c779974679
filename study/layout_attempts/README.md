# Layout attempts of the dense CCCDTA

The first two of the three layouts recorded in *CCCDTA layout*, section "Area", as patches of the
Rust sources against commit 3e37b59. The third is the block as committed. To judge one again:

    git worktree add /tmp/attempt 3e37b59
    cd /tmp/attempt && patch -p1 < /path/to/attempt1_substrate_taps.patch
    make views && signoff run signoff/cccdta.toml

The committed LEF of 3e37b59 fails the `rebuilt` item of such a run, since the layout moved.
