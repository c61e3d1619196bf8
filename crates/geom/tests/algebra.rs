use geom::*;
use proptest::prelude::*;

fn orient() -> impl Strategy<Value = Orient> {
    (0usize..8).prop_map(|i| Orient::ALL[i])
}
fn rect() -> impl Strategy<Value = Rect> {
    (-5000i64..5000, -5000i64..5000, 1i64..3000, 1i64..3000).prop_map(|(x, y, w, h)| Rect::new(x, y, x + w, y + h))
}

proptest! {
    #[test]
    fn transform_round_trip(o in orient(), x in -9000i64..9000, y in -9000i64..9000, r in rect()) {
        let t = Transform::new(o, x, y);
        prop_assert_eq!(t.inverse().apply_rect(&t.apply_rect(&r)), r);
        prop_assert_eq!(t.compose(&t.inverse()), Transform::IDENTITY);
    }

    #[test]
    fn compose_is_application(o1 in orient(), o2 in orient(), x in -900i64..900, y in -900i64..900, r in rect()) {
        let a = Transform::new(o1, x, y);
        let b = Transform::new(o2, y, x);
        prop_assert_eq!(a.compose(&b).apply_rect(&r), a.apply_rect(&b.apply_rect(&r)));
    }

    #[test]
    fn area_and_size_kept(o in orient(), r in rect()) {
        let t = Transform::new(o, 17, -3);
        let q = t.apply_rect(&r);
        prop_assert_eq!(q.area(), r.area());
        prop_assert_eq!(q.min_side(), r.min_side());
    }

    /// Mirrored instances placed by their abutment box share exactly one edge.
    #[test]
    fn mirrored_abutment(w in 1i64..40, k in 0usize..4) {
        let o = [Orient::R0, Orient::MX, Orient::MY, Orient::R180][k];
        let abut = Rect::new(0, 0, w * 460, 2720);
        let a = Transform::placing(&abut, Orient::R0, 0, 0).apply_rect(&abut);
        let b = Transform::placing(&abut, o, a.x1, 0).apply_rect(&abut);
        prop_assert_eq!(b.x0, a.x1);
        prop_assert!(!a.overlaps(&b));
        prop_assert_eq!((b.y0, b.height()), (0, 2720));
        prop_assert!(a.touches(&b));
    }

    #[test]
    fn union_area_bounds(rs in proptest::collection::vec(rect(), 1..8)) {
        let u = union_area(&rs);
        let max = rs.iter().map(|r| r.area()).max().unwrap();
        let sum: i128 = rs.iter().map(|r| r.area()).sum();
        prop_assert!(u >= max && u <= sum);
    }
}

#[test]
fn gds_strans_forms() {
    assert_eq!(Orient::MX.gds_strans(), (true, 0));
    assert_eq!(Orient::MY.gds_strans(), (true, 180));
    assert_eq!(Orient::R90.gds_strans(), (false, 90));
    // reflect about x then rotate: must equal the orientation itself
    for o in Orient::ALL {
        let (refl, ang) = o.gds_strans();
        let rot = match ang { 0 => Orient::R0, 90 => Orient::R90, 180 => Orient::R180, _ => Orient::R270 };
        let rebuilt = if refl { rot.compose(Orient::MX) } else { rot };
        assert_eq!(rebuilt, o);
    }
}

#[test]
fn islands_and_spacing() {
    let rs = [Rect::new(0, 0, 10, 10), Rect::new(10, 0, 20, 10), Rect::new(50, 0, 60, 10), Rect::new(20, 10, 30, 20)];
    // corner-only contact does not merge
    assert_eq!(connected_groups(&rs).len(), 3);
    assert_eq!(min_spacing(&rs), Some(0.0)); // corner touch counts as distance 0 between islands
    let rs2 = [Rect::new(0, 0, 10, 10), Rect::new(40, 0, 50, 10)];
    assert_eq!(min_spacing(&rs2), Some(30.0));
}

#[test]
fn flatten_places_subcells() {
    let mut lib: Library<u8> = Library::new();
    let mut sub = Cell::new("sub", Rect::new(0, 0, 100, 50));
    sub.add(1, Rect::new(0, 0, 10, 10));
    lib.insert(sub);
    let mut top = Cell::new("top", Rect::new(0, 0, 200, 100));
    top.place("sub", "I0", Transform::new(Orient::MX, 0, 100));
    lib.insert(top);
    let flat = lib.flatten("top").unwrap();
    assert_eq!(flat.shapes[0].rect, Rect::new(0, 90, 10, 100));
    assert!(lib.flatten("nope").is_err());
}

proptest! {
    #[test]
    fn subtract_area(a in rect(), b in rect()) {
        let d = subtract(&[a], &[b]);
        let inter = a.intersection(&b).map_or(0, |i| i.area());
        prop_assert_eq!(union_area(&d), a.area() - inter);
        for r in &d { prop_assert!(!r.overlaps(&b)); }
    }
}
