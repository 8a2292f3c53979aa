Two-pole loop of loop_two_pole.cir with its forward output written, at two transconductances
* The forward gain vo/vx is -gm * 1 Mohm at low frequency and the return ratio half of it:
* -1000 and 500 at gm = 1 mS (forward_1), -250 and 125 at gm = 0.25 mS (forward_2).

* forward path from x: inverting transconductor, first pole, buffer, second pole, output resistance
G1 n1 0 x 0 1m
R1 n1 0 1meg
C1 n1 0 159.155p
E2 n2 0 n1 0 1
R2 n2 n3 1k
C2 n3 0 212.207p
E3 n4 0 n3 0 1
Ry n4 y 10k

* input resistance on the x side, as large as the output resistance so that both runs matter
Rx x 0 10k

* break point: series source from x to y, current injected into x
Vz x y 0 ac 0
Iz 0 x 0 ac 0

.control
set wr_singlescale
set wr_vecnames
foreach case 1 2
  if $case = 2
    alter g1 gain = 0.25m
  end
  alter vz acmag = 1
  ac dec 20 1 1e9
  let vx_re = real(v(x))
  let vx_im = imag(v(x))
  let vy_re = real(v(y))
  let vy_im = imag(v(y))
  let vo_re = real(v(n4))
  let vo_im = imag(v(n4))
  wrdata forward_{$case}_v.txt vx_re vx_im vy_re vy_im vo_re vo_im
  alter vz acmag = 0
  alter iz acmag = 1
  ac dec 20 1 1e9
  let iy = -i(vz)
  let ix = 1 + iy
  let ix_re = real(ix)
  let ix_im = imag(ix)
  let iy_re = real(iy)
  let iy_im = imag(iy)
  wrdata forward_{$case}_i.txt ix_re ix_im iy_re iy_im
  alter iz acmag = 0
end
.endc
.end
