# Mirror ratios off by up to 17 %

The N tail monitor read 6 to 13 % low against its pair with the N pair fully on. The monitor's added-current device (4/2, two fingers) and the main one (16/2, eight fingers) share gate and drain voltages and finger width, yet at ss_cold they carried 2.27 and 2.66 uA per um of width. A direct test gave the same: lvt devices of one finger width but different total width fall into different model bins of the kit and differ by up to 17 %, and a single finger differs again from two.

Every ratioed pair that matters for accuracy now repeats one instance (MTNA1 to MTNA4 against MTNMA, MTPA1 to MTPA4 against MTPMA), or uses the same total width in both (MNB and MNB2, MPB and MPB2, the replica chain). The fixed tails and monitors kept their 4:1 width ratio, since 88/8 against 22/2 and similar pairs matched within 0.2 % in the same test.
