* f_T against collector current of npn13G2, Nx = 1, at one V_CE
* The caller sets vce, and the corner and temperature below. f_T is |h21| x 20 GHz,
* read where |h21| x f is flat; the direct unity crossing reads high from C_bc feed-through.

.param vce = 0.8
.lib cornerHBT.lib hbt_wcs
.temp 125

VC c 0 {vce}
IB 0 b DC 10u AC 1
XQ c b 0 0 npn13G2 Nx=1

.control
set num_threads=1
foreach ib 3u 3.25u 3.5u 3.75u 4u 4.25u 4.5u 4.75u 5u 5.25u 5.5u 5.75u 6u 6.25u 6.5u 6.75u 7u 7.25u 7.5u 7.75u 8u 8.25u 8.5u 8.75u 9u 9.25u 9.5u 9.75u 10u 10.25u 10.5u 10.75u 11u 11.25u 11.5u 11.75u 12u 12.25u 12.5u 12.75u 13u 13.25u 13.5u 13.75u 14u 14.25u 14.5u 14.75u 15u 15.25u 15.5u 15.75u 16u 16.25u 16.5u 16.75u 17u 17.25u 17.5u 17.75u 18u 18.25u 18.5u 18.75u 19u 19.25u 19.5u 19.75u 20u 20.25u 20.5u 20.75u 21u 21.25u 21.5u 21.75u
  alter ib dc = $ib
  op
  let ic = -i(vc)
  print ic
  ac lin 1 20e9 20e9
  let ft = mag(i(vc)) * 20e9
  print ft
  destroy
end
.endc

.end
