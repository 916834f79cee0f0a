* ------------------------------------------------------------------------------
* channel.spice               RLGC ladder channel, one line
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* One ladder section
* ------------------------------------------------------------------------------
* Each section is 20 ps of 50 ohm line. The skin branches are fitted to
* R proportional to the square root of f and the dielectric branches to G
* proportional to f, both over 10 MHz to 10 GHz. The skin and dielectric
* factors scale their branches without moving a corner. Lext and Cext give
* back the inductance and capacitance that the branches add at 1 GHz, so the
* line stays 50 ohm there at every scale.

.subckt channel_section A B skin=1 dielectric=1

* series skin path
Rdc   A   s1  {0.184105 * skin}
Rsk1  s1  s2  {0.345617 * skin}
Lsk1  s1  s2  {1.833553n * skin}
Rsk2  s2  s3  {1.017838 * skin}
Lsk2  s2  s3  {0.539980n * skin}
Rsk3  s3  s4  {4.546663 * skin}
Lsk3  s3  s4  {0.241208n * skin}
Lext  s4  B   {1.0n - 0.263321n * skin}

* shunt dielectric path
Cext  B   0   {0.4p - 0.153574p * dielectric}
Rdi1  B   d1  {1236.956 / dielectric}
Cdi1  d1  0   {128.6666f * dielectric}
Rdi2  B   d2  {176.5784 / dielectric}
Cdi2  d2  0   {90.13273f * dielectric}

.ends channel_section

* ------------------------------------------------------------------------------
* Line: 30 sections and a lossless tail
* ------------------------------------------------------------------------------
* The ladder cuts off near 16 GHz. The lossless T line brings the delay at
* 1 GHz to about 1 ns, and rel=10 keeps it from forcing breakpoints on every
* edge that reaches it. The sweep sets loss_scale, and skin or dielectric near
* zero leaves one kind of loss alone for measuring the split.

.subckt channel_line IN OUT loss_scale=1 skin=1 dielectric=1

Xs1  IN   n1   channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs2  n1   n2   channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs3  n2   n3   channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs4  n3   n4   channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs5  n4   n5   channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs6  n5   n6   channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs7  n6   n7   channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs8  n7   n8   channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs9  n8   n9   channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs10 n9   n10  channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs11 n10  n11  channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs12 n11  n12  channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs13 n12  n13  channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs14 n13  n14  channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs15 n14  n15  channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs16 n15  n16  channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs17 n16  n17  channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs18 n17  n18  channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs19 n18  n19  channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs20 n19  n20  channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs21 n20  n21  channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs22 n21  n22  channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs23 n22  n23  channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs24 n23  n24  channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs25 n24  n25  channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs26 n25  n26  channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs27 n26  n27  channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs28 n27  n28  channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs29 n28  n29  channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}
Xs30 n29  n30  channel_section skin={loss_scale * skin} dielectric={loss_scale * dielectric}

Ttail n30  0    OUT  0  z0=50 td=0.4n rel=10

.ends channel_line
