* Section currents against supply and code

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/pomelo_bias.spice
.include ../../cells/pomelo_sect1.spice
.include ../../cells/pomelo_sect2.spice
.include ../../cells/pomelo_sect3.spice
.include ../../cells/pomelo_lpf.spice
.param vdd=1.8
.include ../include/fixture.inc
vsignal signal_difference 0 dc 0
vpd pd_drive 0 0

.control
set num_threads=1
option sparse

* Each line reads half p of every section, so the move is the change of
* each current from 1.71 to 1.89 V in percent.
foreach celsius -40 27 85
  option temp = $celsius
  foreach code 3 16 28
    let trim_apply = $code
    foreach volts 1.71 1.89
      set trim_high = $volts
      .include ../include/trim_apply.inc
      alter vsupply dc = $volts
      op

      * read sinks, sources and the difference each M1 carries
      let ibn1 = @m.xdut.xsect1.xhalfp.xsink.msky130_fd_pr__nfet_01v8[id]*1e6
      let ibp1 = @m.xdut.xsect1.xhalfp.xsource.msky130_fd_pr__pfet_01v8[id]*1e6
      let ibn2 = @m.xdut.xsect2.xhalfp.xsink.msky130_fd_pr__nfet_01v8[id]*1e6
      let ibp2 = @m.xdut.xsect2.xhalfp.xsource.msky130_fd_pr__pfet_01v8[id]*1e6
      let ione = ibn1 - ibp1
      let itwo = ibn2 - ibp2
      let idthree = @m.xdut.xsect3.xhalfp.xsourced.msky130_fd_pr__pfet_01v8[id]*1e6
      let iothree = @m.xdut.xsect3.xhalfp.xsourceo.msky130_fd_pr__pfet_01v8[id]*1e6
      echo "line temp $celsius code $code supply $volts ibn1 $&ibn1 ibp1 $&ibp1 i1one $&ione ibn2 $&ibn2 ibp2 $&ibp2 i1two $&itwo idthree $&idthree iothree $&iothree"

      * read the drain level of each p copy and of the fold diodes
      * pbias1 folds for sections 1 and 2, pbias for section 3.
      let sdone = @m.xdut.xsect1.xhalfp.xsource.msky130_fd_pr__pfet_01v8[vds]
      let sdtwo = @m.xdut.xsect2.xhalfp.xsource.msky130_fd_pr__pfet_01v8[vds]
      let foldshared = @m.xdut.xbias.xopen.xpbias1fold.x0.x0.xsource.msky130_fd_pr__pfet_01v8[vds]
      let foldthree = @m.xdut.xbias.xopen.xpbiasfold.x0.x0.xsource.msky130_fd_pr__pfet_01v8[vds]
      echo "level temp $celsius code $code supply $volts y1 $&v(xdut.mid1n) y2 $&v(xdut.mid2n) pcas $&v(xdut.pcas) vsd1 $&sdone vsd2 $&sdtwo foldshared $&foldshared foldthree $&foldthree"

      * keep the low-supply reading and print the move at the high supply
      if $volts = 1.71
        set low = ( $&ibn1 $&ibp1 $&ione $&ibn2 $&ibp2 $&itwo $&idthree $&iothree )
      else
        let mibn1 = 100*(ibn1/$low[1] - 1)
        let mibp1 = 100*(ibp1/$low[2] - 1)
        let mione = 100*(ione/$low[3] - 1)
        let mibn2 = 100*(ibn2/$low[4] - 1)
        let mibp2 = 100*(ibp2/$low[5] - 1)
        let mitwo = 100*(itwo/$low[6] - 1)
        let midthree = 100*(idthree/$low[7] - 1)
        let miothree = 100*(iothree/$low[8] - 1)
        echo "move temp $celsius code $code ibn1 $&mibn1 ibp1 $&mibp1 i1one $&mione ibn2 $&mibn2 ibp2 $&mibp2 i1two $&mitwo idthree $&midthree iothree $&miothree"
      end
    end
  end
end
.endc
.end
